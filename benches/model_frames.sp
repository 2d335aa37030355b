* Channel frames for the model

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include frame_controls.inc
.include codes_65u.inc
.param vdd=1.8 vref=1.15 isensor=65u

* one warm-up frame, then 0 to 0.8 pC in steps of 0.2 pC (4 uA over 50 ns)
Bsignal 0 in I = 4u * max(floor(time / 220n) - 1, 0) * v(sig_window)

.tran 0.1n 1320n 0 1n
.save v(out)

.control
set num_threads=1
echo "model_frames: six frames from 0 to 0.8 pC"
run

* output at each sample edge, named by the charge in 0.1 pC
meas tran out0 find v(out) at=430n
meas tran out2 find v(out) at=650n
meas tran out4 find v(out) at=870n
meas tran out6 find v(out) at=1090n
meas tran out8 find v(out) at=1310n
.endc

.end
