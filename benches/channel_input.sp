Input time constant of the channel macro
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include codes_20u.inc
.param vdd=1.8 vref=1.15 isensor=20u

* channel held in reset with the input on vdump, so that every node but in stays put
Vrst_drive rst_drive 0 {vdd}
Vflip_drive flip_drive 0 {vdd}
Vswin_drive swin_drive 0 0
Vstrobe_drive strobe_drive 0 0
Vfast_drive fast_drive 0 0

* small step of the sensor current, 1% of its bias
Istep 0 in PWL(0 0 100n 0 100.01n 0.2u)

.tran 0.01n 160n 0 0.02n
.save v(in)

.control
set num_threads=1
run

* time constant: 63.2% of the settled change of in
meas tran in_before_v find v(in) at=99.9n
meas tran in_after_v find v(in) at=159.9n
let in_target_v = in_before_v + 0.632 * (in_after_v - in_before_v)
meas tran crossing_s when v(in)=in_target_v rise=1 from=100n
let input_tau_ns = (crossing_s - 100.005e-9) * 1e9
let in_step_mv = (in_after_v - in_before_v) * 1e3
echo "in_step_mv = $&in_step_mv"
echo "input_tau_ns = $&input_tau_ns"
.endc
.end
