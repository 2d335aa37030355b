* Trim right after power-up

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include sequencer.inc
.param vdd=1.8 vref=1.15 isensor=65u

* ngspice cuts trtol from 7 to 1 wherever a code model is present. The search and
* the dump keep their codes and move the residual by under 1 nA at 7, in 40% less time.
.option xtrtol=7

* The supply ramps over 1 us and rst_n is released 8 us later, the earliest that the
* datasheet allows. The trim ends about 1065 ns after that, the clock stops in the
* reset phase of the first frame 1070 ns after it, and the input then dumps into VDUMP.
Vrun run 0 PWL(0 {vdd} 10070n {vdd} 10070.2n 0)

.tran 0.1n 10328n 0 3n
.save v(xdut.xsink.cascode_gate) v(xdut.ib_sink) i(Vdump_src) v(c0) v(c1) v(c2) v(c3) v(f0) v(f1) v(f2) v(f3) v(done)

.control
set num_threads=1
echo "powerup: supply ramp, reset released 8 us after it, trim, then 250 ns of dumping"
alterparam powerup = 1
alterparam reset_release = 9u
reset
run

* sink bias line at the release, against the replica that it follows once the filter is back
meas tran line_at_release find v(xdut.xsink.cascode_gate) at=9u
meas tran line_settled find v(xdut.ib_sink) at=10320n
let line_error_mv = (line_at_release - line_settled) * 1000
echo "line_error_mv = $&line_error_mv"

* codes found
meas tran done_v find v(done) at=10068n
let coarse_code = 8 * (v(c3) gt 0.9) + 4 * (v(c2) gt 0.9) + 2 * (v(c1) gt 0.9) + (v(c0) gt 0.9)
let fine_code = 8 * (v(f3) gt 0.9) + 4 * (v(f2) gt 0.9) + 2 * (v(f1) gt 0.9) + (v(f0) gt 0.9)
meas tran coarse find coarse_code at=10068n
meas tran fine find fine_code at=10068n

* residual: mean current into VDUMP over the last 200 ns of the dump
meas tran dumped avg i(Vdump_src) from=10128n to=10328n
let residual_signed_ua = dumped * 1e6
let residual_ua = abs(residual_signed_ua)
echo "residual_signed_ua = $&residual_signed_ua"
echo "residual_ua = $&residual_ua"
.endc

.end
