Bias mirror copies, bias block alone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_bias.spice
.param vdd=1.8

* supply and bench current
vsupply vdd 0 {vdd}
ibench vdd ibias 10u
rbench vdd ibias 10meg

* outputs held where the pins they feed sit
* The OTA's reference pfet holds its pin near vdd - 1.2 V (0.60 V at tt), and the sink replica's gate near 1.3 V.
vota ota_pin 0 {vdd - 1.2}
vota_meter ota_pin ib_ota 0
vsink ib_sink 0 1.3

xbias ibias ib_ota ib_sink vdd 0 fcf_bias

.control
set num_threads=1
echo reading the copies at the operating point
op
let ib_ota_ua = i(vota_meter) * 1e6
let ib_sink_ua = i(vsink) * 1e6
print ib_ota_ua ib_sink_ua
.endc
.end
