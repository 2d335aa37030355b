Sink current after a code change
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/fcf_sink.spice
.options reltol=1e-5 abstol=1e-13

* supplies and bias
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreturn vsss 0 0
Ibias vdd ib_sink 10u
Visig isig 0 1.15

* step code A (c 1110, f 1000) to B (c 0111, f 0111) at 200 ns and back at 700 ns
* The dc values are code B, so that op gives B's settled current while the transient starts from A.
.param low=0 high={vdd} edge=0.1n
Vc0 c0_in 0 dc {high} pwl(0 {low} 200n {low} {200n+edge} {high} 700n {high} {700n+edge} {low})
Vc1 c1_in 0 dc {high} pwl(0 {high})
Vc2 c2_in 0 dc {high} pwl(0 {high})
Vc3 c3_in 0 dc {low} pwl(0 {high} 200n {high} {200n+edge} {low} 700n {low} {700n+edge} {high})
Vf0 f0_in 0 dc {high} pwl(0 {low} 200n {low} {200n+edge} {high} 700n {high} {700n+edge} {low})
Vf1 f1_in 0 dc {high} pwl(0 {low} 200n {low} {200n+edge} {high} 700n {high} {700n+edge} {low})
Vf2 f2_in 0 dc {high} pwl(0 {low} 200n {low} {200n+edge} {high} 700n {high} {700n+edge} {low})
Vf3 f3_in 0 dc {low} pwl(0 {high} 200n {high} {200n+edge} {low} 700n {low} {700n+edge} {high})

* kit buffers drive the code pins
Xbuffer_c0 c0_in 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
Xbuffer_c1 c1_in 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
Xbuffer_c2 c2_in 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
Xbuffer_c3 c3_in 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
Xbuffer_f0 f0_in 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_2
Xbuffer_f1 f1_in 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_2
Xbuffer_f2 f2_in 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
Xbuffer_f3 f3_in 0 0 vdd vdd f3 sky130_fd_sc_hd__buf_2

Xsink isig ib_sink 0 c0 c1 c2 c3 f0 f1 f2 f3 vdd 0 vsss fcf_sink

.control
set num_threads=1

* settle code B
op
let code_b_ua = -i(Visig)*1e6
echo "code_b_ua = $&code_b_ua"
set code_b = $&code_b_ua

* switch A to B and back
* Average over 50 ns, because a point read of the source current rings with the timestep.
save i(Visig) v(xsink.cascode_gate)
tran 0.05n 1200n 0 0.5n
let sink = -i(Visig)*1e6
meas tran code_a_ua avg sink from=100n to=190n
meas tran after_b_ua avg sink from=250n to=300n
meas tran after_a_ua avg sink from=750n to=800n
* compare the charge with an ideal step at the edge
meas tran charge_b integ sink from=195n to=250n
meas tran charge_a integ sink from=695n to=750n
meas tran gate_before find v(xsink.cascode_gate) at=190n
meas tran gate_after find v(xsink.cascode_gate) at=1190n
let step_error_b_ua = after_b_ua - $code_b
let step_error_a_ua = after_a_ua - code_a_ua
let step_error_ua = max(abs(step_error_a_ua), abs(step_error_b_ua))
let switch_charge_b_fc = (charge_b - code_a_ua*5e-9 - $code_b*50e-9)*1e9
let switch_charge_a_fc = (charge_a - $code_b*5e-9 - code_a_ua*50e-9)*1e9
let gate_shift_uv = (gate_after - gate_before)*1e6
echo "step_error_b_ua = $&step_error_b_ua"
echo "step_error_a_ua = $&step_error_a_ua"
echo "step_error_ua = $&step_error_ua"
echo "gate_shift_uv = $&gate_shift_uv"
echo "switch_charge_b_fc = $&switch_charge_b_fc"
echo "switch_charge_a_fc = $&switch_charge_a_fc"
.endc
.end
