* Rest level and comparator offset in the channel

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include codes_65u.inc
.param vdd=1.8 vref=1.15 isensor=65u

* two frames without charge, then a reset and one long unflipped window
Vrst_drive rst_drive 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 220n 0 220.2n {vdd} 260n {vdd} 260.2n 0 440n 0 440.2n {vdd} 480n {vdd} 480.2n 0)
Vflip_drive flip_drive 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 100n 0 100.2n {vdd} 230n {vdd} 230.2n 0 320n 0 320.2n {vdd} 450n {vdd} 450.2n 0)
Vswin_drive swin_drive 0 PWL(0 0 40n 0 40.2n {vdd} 90n {vdd} 90.2n 0 120n 0 120.2n {vdd} 170n {vdd} 170.2n 0
+ 260n 0 260.2n {vdd} 310n {vdd} 310.2n 0 340n 0 340.2n {vdd} 390n {vdd} 390.2n 0 480n 0 480.2n {vdd})
Vfast_drive fast_drive 0 0

* In the long window the output rises 25 mV and then falls 50 mV at 0.1 mV/ns, while the
* comparator is strobed every 10 ns.
Iramp 0 in PWL(0 0 480n 0 480.2n -0.1u 730n -0.1u 730.2n 0.1u)
Vstrobe_drive strobe_drive 0 PULSE(0 {vdd} 735n 0.1n 0.1n 4.9n 10n)

.tran 0.1n 1230n 0 0.2n
.save v(out) v(dec) v(strobe) v(vref) i(Vdump_src)

.control
set num_threads=1
echo "offsets: rest level of a frame without charge, then the comparator against a slow ramp"

* cancel the code's current as in the residual bench
op
let isensor_trimmed = @Isensor[dc] - i(Vdump_src)
alter Isensor dc = $&isensor_trimmed
op
let isensor_trimmed = @Isensor[dc] - i(Vdump_src)
alter Isensor dc = $&isensor_trimmed
op
let cancelled_ua = i(Vdump_src) * 1e6
echo "cancelled_ua = $&cancelled_ua"
run

* rest level at the sample edge of the second frame
meas tran rest find v(out) at=430n
meas tran reference find v(vref) at=430n
let rest_mv = (rest - reference) * 1000
echo "rest_mv = $&rest_mv"

* first strobe that finds the output below the threshold, and the one before it
meas tran flipped when v(dec)=0.9 rise=1 from=735n
let strobe_after = 735n + 10n * floor((flipped - 735n) / 10n)
let strobe_before = strobe_after - 10n
meas tran out_after find v(out) at=$&strobe_after
meas tran out_before find v(out) at=$&strobe_before
let comparator_offset_mv = ((out_after + out_before) / 2 - reference) * 1000
echo "comparator_offset_mv = $&comparator_offset_mv"
.endc

.end
