* Overload recovery

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include frame_controls.inc
.include codes_65u.inc
.param vdd=1.8 vref=1.15 isensor=65u

* warm-up, then 0.8 pC, 1.6 pC, 0.8 pC and 0 pC frames
Bsignal 0 in I = v(sig_window) * (16u * (time > 220n) * (time < 440n) + 32u * (time > 440n) * (time < 660n)
+ + 16u * (time > 660n) * (time < 880n))

.tran 0.1n 1100n 0 0.2n
.save v(out)

.control
set num_threads=1
echo "overload: a frame of twice full scale between full-scale frames"
run

* output at each sample edge, 210 ns into the frame
meas tran full_before find v(out) at=430n
meas tran overload_out find v(out) at=650n
meas tran full_after find v(out) at=870n
meas tran empty_after find v(out) at=1090n
meas tran lowest min v(out) from=440n to=660n
let recovery_error_mv = (full_after - full_before) * 1000
echo "overload_v = $&overload_out"
echo "lowest_v = $&lowest"
echo "recovery_error_mv = $&recovery_error_mv"
.endc

.end
