Bias mirror copies and saturation margins, sink replica as the load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_bias.spice
.include ../cells/fcf_sink.spice
.param vdd=1.8
.param vref=1.15

* supply and bench current
vsupply vdd 0 {vdd}
ibench vdd ibias 10u
rbench vdd ibias 10meg

* OTA pin held where the OTA's reference pfet holds it
vota ota_pin 0 {vdd - 1.2}
vota_meter ota_pin ib_ota 0

* sink pin loaded by the sink itself, codes at zero
* The replica branch then sets the pin's level at the corner's process, supply, temperature and resistor corner.
vsink_meter ib_sink sink_pin 0
xsink isig sink_pin 0 0 0 0 0 0 0 0 0 vdd 0 0 fcf_sink
visig isig 0 {vref}

xbias ibias ib_ota ib_sink vdd 0 fcf_bias

* Saturation copies
* Extraction renumbers the devices of xbias, so each role has a copy here with its terminals
* driven by the inner nets of xbias, and the copies' vdsat is read. The copies draw from the
* sources only, so they leave the cell's operating point alone. Each copy is one drawn finger,
* because the extraction splits every device into fingers and the model bin follows the width
* of an instance.
e_mirror_gate copy_mirror_gate 0 xbias.mirror_gate 0 1
e_cascode_gate copy_cascode_gate 0 xbias.cascode_gate 0 1
e_reference_drain copy_reference_drain 0 xbias.reference_drain 0 1
e_ibias copy_ibias 0 ibias 0 1
e_ib_ota copy_ib_ota 0 ib_ota 0 1
e_ib_sink copy_ib_sink 0 ib_sink 0 1
xcopy_reference copy_ibias copy_ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_ota copy_ib_ota copy_ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_pfet_feed copy_mirror_gate copy_ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_cascode_feed copy_cascode_gate copy_ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_cascode_bias copy_cascode_gate copy_cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_mirror_in copy_reference_drain copy_mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xcopy_mirror_out copy_ib_sink copy_mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xcopy_cascode_in copy_mirror_gate copy_cascode_gate copy_reference_drain vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

.control
set num_threads=1
echo reading the copies at the operating point
op
let ib_ota_ua = i(vota_meter) * 1e6
let ib_sink_ua = i(vsink_meter) * 1e6
let sink_pin_below_vdd_mv = (v(vdd) - v(ib_sink)) * 1e3
print ib_ota_ua ib_sink_ua sink_pin_below_vdd_mv

* Margin above saturation, |vds| - |vdsat| of each copy
let reference_margin_mv = (v(ibias) - abs(@m.xcopy_reference.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let ota_copy_margin_mv = (v(ib_ota) - abs(@m.xcopy_ota.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let pfet_feed_margin_mv = (v(xbias.mirror_gate) - abs(@m.xcopy_pfet_feed.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let cascode_feed_margin_mv = (v(xbias.cascode_gate) - abs(@m.xcopy_cascode_feed.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let cascode_bias_margin_mv = (v(vdd) - v(xbias.cascode_gate) - abs(@m.xcopy_cascode_bias.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let mirror_in_margin_mv = (v(vdd) - v(xbias.reference_drain) - abs(@m.xcopy_mirror_in.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let mirror_out_margin_mv = (v(vdd) - v(ib_sink) - abs(@m.xcopy_mirror_out.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let cascode_in_margin_mv = (v(xbias.reference_drain) - v(xbias.mirror_gate) - abs(@m.xcopy_cascode_in.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print reference_margin_mv ota_copy_margin_mv pfet_feed_margin_mv cascode_feed_margin_mv cascode_bias_margin_mv
print mirror_in_margin_mv mirror_out_margin_mv cascode_in_margin_mv
let sat_margin_mv = min(min(min(reference_margin_mv, ota_copy_margin_mv), min(pfet_feed_margin_mv, cascode_feed_margin_mv)), cascode_bias_margin_mv)
let sat_margin_mv = min(sat_margin_mv, min(min(mirror_in_margin_mv, mirror_out_margin_mv), cascode_in_margin_mv))
print sat_margin_mv
.endc
.end
