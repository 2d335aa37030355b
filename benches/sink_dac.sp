Sink DAC transfer
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_sink.spice

* supplies and bias
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreturn vsss 0 0
Ibias vdd ib_sink 10u
Visig isig 0 1.15 ac 1

* code pins
Vcoarse coarse 0 0
Vfine fine 0 0
Bc0 c0_drive 0 v = v(vdd)*(floor(v(coarse)+0.5) - 2*floor((floor(v(coarse)+0.5))/2))
Bc1 c1_drive 0 v = v(vdd)*(floor((v(coarse)+0.5)/2) - 2*floor((v(coarse)+0.5)/4))
Bc2 c2_drive 0 v = v(vdd)*(floor((v(coarse)+0.5)/4) - 2*floor((v(coarse)+0.5)/8))
Bc3 c3_drive 0 v = v(vdd)*(floor((v(coarse)+0.5)/8) - 2*floor((v(coarse)+0.5)/16))
Bf0 f0_drive 0 v = v(vdd)*(floor(v(fine)+0.5) - 2*floor((floor(v(fine)+0.5))/2))
Bf1 f1_drive 0 v = v(vdd)*(floor((v(fine)+0.5)/2) - 2*floor((v(fine)+0.5)/4))
Bf2 f2_drive 0 v = v(vdd)*(floor((v(fine)+0.5)/4) - 2*floor((v(fine)+0.5)/8))
Bf3 f3_drive 0 v = v(vdd)*(floor((v(fine)+0.5)/8) - 2*floor((v(fine)+0.5)/16))
Rc0 c0_drive c0 100
Rc1 c1_drive c1 100
Rc2 c2_drive c2 100
Rc3 c3_drive c3 100
Rf0 f0_drive f0 100
Rf1 f1_drive f1 100
Rf2 f2_drive f2 100
Rf3 f3_drive f3 100

Xsink isig ib_sink 0 c0 c1 c2 c3 f0 f1 f2 f3 vdd 0 vsss fcf_sink

.control
set num_threads=1

* sweep the coarse code with the fine code at zero
dc Vcoarse 0 15 1
let coarse = -i(Visig)*1e6
let coarse_full_scale_ua = coarse[15] - coarse[0]
let coarse_lsb_ua = coarse_full_scale_ua/15
let coarse_steps = coarse[1,15] - coarse[0,14]
let coarse_step_error_ua = vecmax(abs(coarse_steps - 7.5))
echo "coarse currents in uA: $&coarse"
echo "coarse_lsb_ua = $&coarse_lsb_ua"
echo "coarse_full_scale_ua = $&coarse_full_scale_ua"
echo "coarse_step_error_ua = $&coarse_step_error_ua"

* sweep the fine code with the coarse code at zero
dc Vfine 0 15 1
let fine = -i(Visig)*1e6
let fine_full_scale_ua = fine[15] - fine[0]
let fine_lsb_ua = fine_full_scale_ua/15
let fine_steps = fine[1,15] - fine[0,14]
let fine_step_error_ua = vecmax(abs(fine_steps - 0.6))
echo "fine currents in uA: $&fine"
echo "fine_lsb_ua = $&fine_lsb_ua"
echo "fine_full_scale_ua = $&fine_full_scale_ua"
echo "fine_step_error_ua = $&fine_step_error_ua"

* move isig by 20 mV at full code
alter Vcoarse dc = 15
alter Vfine dc = 15
dc Visig 1.14 1.16 0.02
let sink = -i(Visig)
let full_code_ua = sink[0]*1e6
let output_conductance_us = (sink[1] - sink[0])/0.02*1e6
echo "full_code_ua = $&full_code_ua"
echo "output_conductance_us = $&output_conductance_us"
let ib_sink_v = v(ib_sink)[0]
let replica_drop_v = v(xsink.replica_source)[0]
echo "ib_sink_v = $&ib_sink_v"
echo "replica_drop_v = $&replica_drop_v"

* read the capacitance on isig at 1 MHz
ac lin 1 1meg 1meg
let isig_cap_ff = abs(imag(i(Visig)))/(2*pi*1e6)*1e15
echo "isig_cap_ff = $&isig_cap_ff"
.endc
.end
