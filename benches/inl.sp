* Settled output against input charge

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include frame_controls.inc
.include codes_65u.inc
.param vdd=1.8 vref=1.15 isensor=65u

* one warm-up frame, then 0 to 0.8 pC in steps of 0.1 pC (2 uA over 50 ns)
Bsignal 0 in I = 2u * max(floor(time / 220n) - 1, 0) * v(sig_window)

.tran 0.1n 2200n 0 1n
.save v(out)

.control
set num_threads=1
echo "inl: ten frames from 0 to 0.8 pC"
run

* output at each sample edge, 210 ns into the frame
meas tran out0 find v(out) at=430n
meas tran out1 find v(out) at=650n
meas tran out2 find v(out) at=870n
meas tran out3 find v(out) at=1090n
meas tran out4 find v(out) at=1310n
meas tran out5 find v(out) at=1530n
meas tran out6 find v(out) at=1750n
meas tran out7 find v(out) at=1970n
meas tran out8 find v(out) at=2190n
.endc

.end
