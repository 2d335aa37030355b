* Trim search on the channel

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include sequencer.inc
.param vdd=1.8 vref=1.15 isensor=65u

* ngspice cuts trtol from 7 to 1 wherever a code model is present. The search and
* the dump keep their codes and move the residual by under 1 nA at 7, in 40% less time.
.option xtrtol=7

* Trim ends at 1065 ns. The clock then stops in the reset phase of frame 0, where the input
* dumps into VDUMP. The dump current is flat within 1 nA from 1130 ns.
Vrun run 0 PWL(0 {vdd} 1072n {vdd} 1072.2n 0)

.tran 0.1n 1330n 0 3n
.save v(xdut.sum) i(Vdump_src) v(c0) v(c1) v(c2) v(c3) v(f0) v(f1) v(f2) v(f3) v(done)

.control
set num_threads=1
echo "trim: search at the sensor current, then 250 ns of dumping"
run

* codes found
meas tran done_v find v(done) at=1070n
let coarse_code = 8 * (v(c3) gt 0.9) + 4 * (v(c2) gt 0.9) + 2 * (v(c1) gt 0.9) + (v(c0) gt 0.9)
let fine_code = 8 * (v(f3) gt 0.9) + 4 * (v(f2) gt 0.9) + 2 * (v(f1) gt 0.9) + (v(f0) gt 0.9)
meas tran coarse find coarse_code at=1070n
meas tran fine find fine_code at=1070n

* peak of the summing node during the search
meas tran sum_peak_v max v(xdut.sum) from=25n to=1065n

* residual: mean current into VDUMP over the last 200 ns of the dump
meas tran dumped avg i(Vdump_src) from=1130n to=1330n
let residual_signed_ua = dumped * 1e6
let residual_ua = abs(residual_signed_ua)
echo "residual_signed_ua = $&residual_signed_ua"
echo "residual_ua = $&residual_ua"
.endc

.end
