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
Xfilter_r1 ib_sink filter_1 vss sky130_fd_pr__res_high_po w=0.35 l=268 $ four units make 1.07 Mohm
Xfilter_r2 filter_1 filter_2 vss sky130_fd_pr__res_high_po w=0.35 l=268 $ filter unit
Xfilter_r3 filter_2 filter_3 vss sky130_fd_pr__res_high_po w=0.35 l=268 $ filter unit
Xfilter_r4 filter_3 cascode_gate vss sky130_fd_pr__res_high_po w=0.35 l=268 $ filter unit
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
Xc3_cascode c3_drain cascode_gate c3_source vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 1 uA per um
Xc3_r1 c3_source vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ two coarse units in parallel
Xc3_r2 c3_source vsss vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ coarse unit

* coarse bit 2, 30 uA
Xc2_invert_n c2_inverted c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc2_invert_p c2_inverted c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc2_restore_n c2_local c2_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xc2_restore_p c2_local c2_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xc2_steer isig c2_local c2_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3.75 uA per um
Xc2_dump vdd c2_inverted c2_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the steering switch
Xc2_cascode c2_drain cascode_gate c2_source vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 1 uA per um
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
Xf3_r1 f3_source vsss vss sky130_fd_pr__res_high_po w=0.69 l=264 $ one fine unit, 6.25 coarse units

* fine bit 2, 2.4 uA
Xf2_invert_n f2_inverted f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf2_invert_p f2_inverted f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf2_restore_n f2_local f2_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf2_restore_p f2_local f2_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf2_steer isig f2_local f2_drain vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 3.75 uA per um
Xf2_dump vdd f2_inverted f2_drain vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as the steering switch
Xf2_cascode f2_drain cascode_gate f2_source vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1 uA per um
Xf2_r1 f2_source f2_1 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ two fine units in series
Xf2_r2 f2_1 vsss vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit

* fine bit 1, 1.2 uA
Xf1_invert_n f1_inverted f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf1_invert_p f1_inverted f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf1_restore_n f1_local f1_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf1_restore_p f1_local f1_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf1_steer isig f1_local f1_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xf1_dump vdd f1_inverted f1_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the steering switch
Xf1_cascode f1_drain cascode_gate f1_source vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1 uA per um
Xf1_r1 f1_source f1_1 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ four fine units in series
Xf1_r2 f1_1 f1_2 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit
Xf1_r3 f1_2 f1_3 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit
Xf1_r4 f1_3 vsss vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit

* fine bit 0, 0.6 uA
Xf0_invert_n f0_inverted f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf0_invert_p f0_inverted f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf0_restore_n f0_local f0_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xf0_restore_p f0_local f0_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold
Xf0_steer isig f0_local f0_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xf0_dump vdd f0_inverted f0_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the steering switch
Xf0_cascode f0_drain cascode_gate f0_source vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1 uA per um
Xf0_r1 f0_source f0_1 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ eight fine units in series
Xf0_r2 f0_1 f0_2 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit
Xf0_r3 f0_2 f0_3 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit
Xf0_r4 f0_3 f0_4 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit
Xf0_r5 f0_4 f0_5 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit
Xf0_r6 f0_5 f0_6 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit
Xf0_r7 f0_6 f0_7 vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit
Xf0_r8 f0_7 vsss vss sky130_fd_pr__res_high_po w=0.69 l=264 $ fine unit

* estimated wire loads
Cwire_isig isig vss 10f
Cwire_ib_sink ib_sink vss 5f
Cwire_bias_fast bias_fast vss 2f
Cwire_fast_inverted fast_inverted vss 1f
Cwire_gate cascode_gate vss 20f
Cwire_replica_drain replica_drain vss 1f
Cwire_replica_source replica_source vss 2f
Cwire_c3 c3 vss 2f
Cwire_c2 c2 vss 2f
Cwire_c1 c1 vss 2f
Cwire_c0 c0 vss 2f
Cwire_f3 f3 vss 2f
Cwire_f2 f2 vss 2f
Cwire_f1 f1 vss 2f
Cwire_f0 f0 vss 2f
Cwire_c3_local c3_local vss 2f
Cwire_c2_local c2_local vss 2f
Cwire_c1_local c1_local vss 2f
Cwire_c0_local c0_local vss 2f
Cwire_f3_local f3_local vss 2f
Cwire_f2_local f2_local vss 2f
Cwire_f1_local f1_local vss 2f
Cwire_f0_local f0_local vss 2f
Cwire_c3_inverted c3_inverted vss 2f
Cwire_c2_inverted c2_inverted vss 2f
Cwire_c1_inverted c1_inverted vss 2f
Cwire_c0_inverted c0_inverted vss 2f
Cwire_f3_inverted f3_inverted vss 2f
Cwire_f2_inverted f2_inverted vss 2f
Cwire_f1_inverted f1_inverted vss 2f
Cwire_f0_inverted f0_inverted vss 2f
Cwire_c3_drain c3_drain vss 2f
Cwire_c2_drain c2_drain vss 2f
Cwire_c1_drain c1_drain vss 2f
Cwire_c0_drain c0_drain vss 2f
Cwire_f3_drain f3_drain vss 1f
Cwire_f2_drain f2_drain vss 1f
Cwire_f1_drain f1_drain vss 1f
Cwire_f0_drain f0_drain vss 1f
Cwire_c3_source c3_source vss 3f
Cwire_c2_source c2_source vss 2f
Cwire_c1_source c1_source vss 2f
Cwire_c0_source c0_source vss 2f
Cwire_f3_source f3_source vss 2f
Cwire_f2_source f2_source vss 2f
Cwire_f1_source f1_source vss 2f
Cwire_f0_source f0_source vss 2f
.ends fcf_sink
