* Input common-gate cascode
.subckt fcf_cascode in isig vcasc
Xcascode isig vcasc in in sky130_fd_pr__pfet_01v8 w=96 l=0.18 nf=8 ad=14.4 as=17.88 pd=98.4 ps=122.98 $ 0.18 um doubles gm*ro over 0.15 um, which halves the sensor capacitance seen from isig, and 96 um keeps in within 1.3 to 1.8 V
.ends fcf_cascode
