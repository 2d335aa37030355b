* Filter core

.subckt fcf_core isig vdump vref inn sum out ib phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd vss

* amplifier
Xota vref inn out ib vdd vss fcf_ota

* feedback capacitor, top plate (c0) on the plate that flips from out to sum
Xcf top bot sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30 $ 0.92 pF, which the compensation MIM and the wiring from out and the top plate to sum bring to 1.00 pF at tt on the extraction

* top plate compensation
* At the flip the top plate's parasitic carries its charge into sum. A fixed capacitor of half that
* parasitic from out to sum returns the same charge, so a constant residual cancels at every corner.
Xcompensation sum out sky130_fd_pr__cap_mim_m3_1 w=3.70 l=3.70 $ about 30 fF, half the drawn top plate's parasitic with the metal5 shield over it

* unflipped: top to out, bottom to sum
Xtop_out top out phu phu_b vdd vss core_tg_top
Xbot_sum bot sum phu phu_b vdd vss core_tg_bottom

* flipped: top to sum, bottom to out
Xtop_sum top sum phf phf_b vdd vss core_tg_top
Xbot_out bot out phf phf_b vdd vss core_tg_bottom

* reset across Cf
Xreset top bot rstn rstp vdd vss core_tg_reset

* input steering
Xsteer_sum isig sum phs phs_b vdd vss core_tg_steer
Xsteer_dump isig vdump phd phd_b vdd vss core_tg_dump
.ends fcf_core

* Flip gate on the top plate
* The top plate's own capacitance and the gate's channel charge spoil the cancellation, so its
* nfet is small. Near 1.15 V the pfet carries the current.
.subckt core_tg_top a b gn gp vdd vss
Xn a gn b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls out back from the low rail after an overload
Xp a gp b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1 kohm at 1.15 V, ss 1.71 V -20 C; shared drain on the Cf side
.ends core_tg_top

* Flip gate on the bottom plate
.subckt core_tg_bottom a b gn gp vdd vss
Xn a gn b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the full-scale output down to 0.24 V
Xp a gp b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches the top gate's pfet
.ends core_tg_bottom

* Reset switch across Cf
.subckt core_tg_reset a b gn gp vdd vss
Xn a gn b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shares the current with the pfet
Xp a gp b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 1.6 kohm at ss_cold, so Cf empties with a 1.8 ns time constant
.ends core_tg_reset

* Input steering gate
.subckt core_tg_steer a b gn gp vdd vss
Xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum, keeps C on isig small
Xp a gp b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeds a current, so ohms matter little
.ends core_tg_steer

* Dump gate
* The cascode sees this gate's resistance divided by its own gm*ro, so the pfet is wider than the
* steering gate's to keep the input time constant short while the channel sits in reset.
.subckt core_tg_dump a b gn gp vdd vss
Xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum, off at ss_hot near 1.15 V, so width here buys no time constant
Xp a gp b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 90 ps under the input time constant limit at ss_hot; isig on the shared drain
.ends core_tg_dump
