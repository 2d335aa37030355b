Bias mirror copies
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_ota.spice
.include ../cells/fcf_bias.spice
.param vdd=1.8
.param vref=1.15

* feed the supply, reference and bench current
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbias_meter vdd vdd_bias 0
vreference ref_source 0 {vref}
rreference ref_source ref 100
creference ref 0 10p
ibench vdd_bias ibias 10u
rbench vdd_bias ibias 10meg

* load the bias block with the OTA and a replica stand-in
xbias ibias ib_ota ib_sink vdd_bias 0 fcf_bias
vota_meter ib_ota_pin ib_ota 0
xota ref out out ib_ota_pin vdd 0 fcf_ota
cload out 0 0.52p
vreplica ib_sink 0 1.2

.control
set num_threads=1
* report the operating point with the replica input at 1.2 V
op
let ib_ota_ua = i(vota_meter) * 1e6
let ib_sink_ua = i(vreplica) * 1e6
let bias_power_uw = i(vbias_meter) * v(vdd) * 1e6
let ib_ota_pin_v = v(ib_ota_pin)
print ib_ota_ua ib_sink_ua bias_power_uw ib_ota_pin_v

* sweep the replica input over its range
echo sweeping the replica input from 1.0 to 1.45 V
dc vreplica 1.0 1.45 0.01
let sink = i(vreplica) * 1e6
let sink_low_ua = sink[0]
let sink_high_ua = sink[length(sink) - 1]
let sink_spread_pct = 100 * (vecmax(sink) - vecmin(sink)) / mean(sink)
print sink_low_ua sink_high_ua sink_spread_pct
.endc
.end
