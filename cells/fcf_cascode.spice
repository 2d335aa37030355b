* Input common-gate cascode
.subckt fcf_cascode in isig vcasc vss
Xcascode isig vcasc in in sky130_fd_pr__pfet_01v8 w=84 l=0.18 nf=24 ad=12.6 as=13.59 pd=91.2 ps=98.78 $ 84 um takes less gate capacitance off in than it costs in gm at 20 uA and keeps in under 1.8 V at 126 uA; 0.18 um keeps gm*ro, so isig sees little of the sensor; 3.5 um fingers take 10 fF less off isig at ff than 3 um ones
.ends fcf_cascode
