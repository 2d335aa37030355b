* Bias current sink DAC
.subckt fcf_sink isig ib_sink bias_fast c0 c1 c2 c3 f0 f1 f2 f3 vdd vss vsss

* replica branch
Xreplica_switch ib_sink vdd replica_drain vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.3 nf=1 ad=0.7743 as=0.7743 pd=5.92 ps=5.92 $ branch switch density, so the replica cascode sees the branches' drain voltage
* Keep each cascode one finger wide. With nf > 1 the model bin follows the total width, which put a 2 x 2.4 um device 19 mV off.
Xreplica_cascode replica_drain ib_sink replica_source vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA per um of width, as in every branch
Xreplica_r1 replica_source replica_1 vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ three coarse units give 0.6 V at 10 uA
Xreplica_r2 replica_1 replica_2 vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ coarse unit
Xreplica_r3 replica_2 vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ coarse unit

* cascode gate filter
Xfilter_r1a ib_sink filter_r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ four units make 1.07 Mohm, each drawn as four 67 um segments
Xfilter_r1b filter_r1_1 filter_r1_2 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r1c filter_r1_2 filter_r1_3 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r1d filter_r1_3 filter_1 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r2a filter_1 filter_r2_1 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r2b filter_r2_1 filter_r2_2 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r2c filter_r2_2 filter_r2_3 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r2d filter_r2_3 filter_2 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r3a filter_2 filter_r3_1 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r3b filter_r3_1 filter_r3_2 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r3c filter_r3_2 filter_r3_3 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r3d filter_r3_3 filter_3 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r4a filter_3 filter_r4_1 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r4b filter_r4_1 filter_r4_2 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r4c filter_r4_2 filter_r4_3 vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_r4d filter_r4_3 cascode_gate vss sky130_fd_pr__res_high_po w=0.35 l=67 $ filter segment
Xfilter_cap vsss cascode_gate vsss vss sky130_fd_pr__nfet_01v8 w=240 l=5 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1 $ 10 pF in inversion puts the pole at 15 kHz, so the line adds about 5% to the DAC noise at 1 MHz

* filter bypass at power-up
* The replica's 10 uA alone takes over 1 us to charge the 10 pF, and the 1.07 Mohm would
* stretch that to tens of microseconds, so the logic shorts the filter while it is held in reset.
Xfast_invert_n fast_inverted bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xfast_invert_p fast_inverted bias_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xbypass_n ib_sink bias_fast cascode_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts while the line is still low
Xbypass_p ib_sink fast_inverted cascode_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts near the 1.3 V line; a few kohm against 1 Mohm

* coarse bit 3, 60 uA
Xc3_invert_n c3_inverted c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc3_invert_p c3_inverted c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc3_restore_n c3_local c3_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc3_restore_p c3_local c3_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc3_steer isig c3_local c3_drain vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 3.75 uA per um leaves 0.14 V on the cascode at ss, shared drain halves the junction on isig
Xc3_dump vdd c3_inverted c3_drain vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same as the steering switch, so c3_drain stays put
Xc3_cascode1 c3_drain cascode_gate c3_source vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 uA per um, drawn as 4 devices of 15 um in one row
Xc3_cascode2 c3_drain cascode_gate c3_source vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cascode device
Xc3_cascode3 c3_drain cascode_gate c3_source vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cascode device
Xc3_cascode4 c3_drain cascode_gate c3_source vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cascode device
Xc3_r1 c3_source vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ two coarse units in parallel
Xc3_r2 c3_source vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ coarse unit

* coarse bit 2, 30 uA
Xc2_invert_n c2_inverted c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc2_invert_p c2_inverted c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc2_restore_n c2_local c2_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc2_restore_p c2_local c2_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc2_steer isig c2_local c2_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3.75 uA per um
Xc2_dump vdd c2_inverted c2_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the steering switch
Xc2_cascode1 c2_drain cascode_gate c2_source vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 uA per um, drawn as 2 devices of 15 um in one row
Xc2_cascode2 c2_drain cascode_gate c2_source vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cascode device
Xc2_r1 c2_source vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ one coarse unit

* coarse bit 1, 15 uA
Xc1_invert_n c1_inverted c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc1_invert_p c1_inverted c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc1_restore_n c1_local c1_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc1_restore_p c1_local c1_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc1_steer isig c1_local c1_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.75 uA per um
Xc1_dump vdd c1_inverted c1_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the steering switch
Xc1_cascode c1_drain cascode_gate c1_source vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 uA per um
Xc1_r1 c1_source c1_1 vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ two coarse units in series
Xc1_r2 c1_1 vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ coarse unit

* coarse bit 0, 7.5 uA
Xc0_invert_n c0_inverted c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc0_invert_p c0_inverted c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc0_restore_n c0_local c0_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc0_restore_p c0_local c0_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc0_steer isig c0_local c0_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.75 uA per um
Xc0_dump vdd c0_inverted c0_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the steering switch
Xc0_cascode c0_drain cascode_gate c0_source vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 1 uA per um
Xc0_r1 c0_source c0_1 vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ four coarse units in series
Xc0_r2 c0_1 c0_2 vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ coarse unit
Xc0_r3 c0_2 c0_3 vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ coarse unit
Xc0_r4 c0_3 vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ coarse unit

* fine bit 3, 4.8 uA
Xf3_invert_n f3_inverted f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf3_invert_p f3_inverted f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf3_restore_n f3_local f3_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf3_restore_p f3_local f3_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf3_steer isig f3_local f3_drain vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.3 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 3.75 uA per um
Xf3_dump vdd f3_inverted f3_drain vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.3 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ same as the steering switch
Xf3_cascode f3_drain cascode_gate f3_source vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 1 uA per um
Xf3_r1a f3_source f3_r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ one fine unit, 6.25 coarse units, drawn as four 66 um segments
Xf3_r1b f3_r1_1 f3_r1_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf3_r1c f3_r1_2 f3_r1_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf3_r1d f3_r1_3 vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment

* fine bit 2, 2.4 uA
Xf2_invert_n f2_inverted f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf2_invert_p f2_inverted f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf2_restore_n f2_local f2_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf2_restore_p f2_local f2_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf2_steer isig f2_local f2_drain vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 3.75 uA per um
Xf2_dump vdd f2_inverted f2_drain vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as the steering switch
Xf2_cascode f2_drain cascode_gate f2_source vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1 uA per um
Xf2_r1a f2_source f2_r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ two fine units in series, drawn as four 66 um segments
Xf2_r1b f2_r1_1 f2_r1_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf2_r1c f2_r1_2 f2_r1_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf2_r1d f2_r1_3 f2_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf2_r2a f2_1 f2_r2_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf2_r2b f2_r2_1 f2_r2_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf2_r2c f2_r2_2 f2_r2_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf2_r2d f2_r2_3 vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment

* fine bit 1, 1.2 uA
Xf1_invert_n f1_inverted f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf1_invert_p f1_inverted f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf1_restore_n f1_local f1_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf1_restore_p f1_local f1_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf1_steer isig f1_local f1_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xf1_dump vdd f1_inverted f1_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the steering switch
Xf1_cascode f1_drain cascode_gate f1_source vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1 uA per um
Xf1_r1a f1_source f1_r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ four fine units in series, drawn as four 66 um segments
Xf1_r1b f1_r1_1 f1_r1_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r1c f1_r1_2 f1_r1_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r1d f1_r1_3 f1_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r2a f1_1 f1_r2_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf1_r2b f1_r2_1 f1_r2_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r2c f1_r2_2 f1_r2_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r2d f1_r2_3 f1_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r3a f1_2 f1_r3_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf1_r3b f1_r3_1 f1_r3_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r3c f1_r3_2 f1_r3_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r3d f1_r3_3 f1_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r4a f1_3 f1_r4_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf1_r4b f1_r4_1 f1_r4_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r4c f1_r4_2 f1_r4_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf1_r4d f1_r4_3 vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment

* fine bit 0, 0.6 uA
Xf0_invert_n f0_inverted f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf0_invert_p f0_inverted f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf0_restore_n f0_local f0_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf0_restore_p f0_local f0_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf0_steer isig f0_local f0_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xf0_dump vdd f0_inverted f0_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the steering switch
Xf0_cascode f0_drain cascode_gate f0_source vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1 uA per um
Xf0_r1a f0_source f0_r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ eight fine units in series, drawn as four 66 um segments
Xf0_r1b f0_r1_1 f0_r1_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r1c f0_r1_2 f0_r1_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r1d f0_r1_3 f0_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r2a f0_1 f0_r2_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf0_r2b f0_r2_1 f0_r2_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r2c f0_r2_2 f0_r2_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r2d f0_r2_3 f0_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r3a f0_2 f0_r3_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf0_r3b f0_r3_1 f0_r3_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r3c f0_r3_2 f0_r3_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r3d f0_r3_3 f0_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r4a f0_3 f0_r4_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf0_r4b f0_r4_1 f0_r4_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r4c f0_r4_2 f0_r4_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r4d f0_r4_3 f0_4 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r5a f0_4 f0_r5_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf0_r5b f0_r5_1 f0_r5_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r5c f0_r5_2 f0_r5_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r5d f0_r5_3 f0_5 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r6a f0_5 f0_r6_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf0_r6b f0_r6_1 f0_r6_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r6c f0_r6_2 f0_r6_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r6d f0_r6_3 f0_6 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r7a f0_6 f0_r7_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf0_r7b f0_r7_1 f0_r7_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r7c f0_r7_2 f0_r7_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r7d f0_r7_3 f0_7 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r8a f0_7 f0_r8_1 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine unit
Xf0_r8b f0_r8_1 f0_r8_2 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r8c f0_r8_2 f0_r8_3 vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment
Xf0_r8d f0_r8_3 vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ fine segment

* array dummies, both ends on vsss
Xcoarse_dummy1 vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ left end of the coarse array
Xcoarse_dummy2 vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ right end of the coarse array
Xfine_dummy1a vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ left end of the fine array, one unit of four segments
Xfine_dummy1b vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ dummy segment
Xfine_dummy1c vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ dummy segment
Xfine_dummy1d vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ dummy segment
Xfine_dummy2a vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ right end of the fine array, one unit of four segments
Xfine_dummy2b vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ dummy segment
Xfine_dummy2c vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ dummy segment
Xfine_dummy2d vsss vsss vss sky130_fd_pr__res_high_po w=0.69 l=66 $ dummy segment
.ends fcf_sink
