OTA loop gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_ota.spice
.include ../cells/fcf_bias.spice
.param vdd=1.8
.param vref=1.15

* feed the supply and reference
vsupply supply 0 {vdd}
vreference ref_source 0 {vref}

* build the integrating configuration
rsupply supply vdd 1
rreference ref_source ref 100
creference ref 0 10p
ibench vdd ibias 10u
rbench vdd ibias 10meg
xbias ibias ib_ota ib_sink vdd 0 fcf_bias
vsink_replica ib_sink 0 1.2
xota ref inn out ib_ota vdd 0 fcf_ota
cload out 0 0.52p
rgate_out out cf_out 1.3k
xcf cf_sum cf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rgate_sum cf_sum sum 1.3k
csum sum 0 0.25p
* The summing node has no DC path of its own, so 10 Gohm sets the operating point.
rdc out sum 10g
vprobe inn sum dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* build the reset configuration
* The reset switch is taken as a short across Cf, which leaves the whole 3 kohm in series with 0.25 pF and gives the lowest margin.
rsupply_reset supply vdd_reset 1
rreference_reset ref_source ref_reset 100
creference_reset ref_reset 0 10p
ibench_reset vdd_reset ibias_reset 10u
rbench_reset vdd_reset ibias_reset 10meg
xbias_reset ibias_reset ib_ota_reset ib_sink_reset vdd_reset 0 fcf_bias
vsink_replica_reset ib_sink_reset 0 1.2
xota_reset ref_reset inn_reset out_reset ib_ota_reset vdd_reset 0 fcf_ota
cload_reset out_reset 0 0.52p
rswitches out_reset sum_reset 3k
csum_reset sum_reset 0 0.25p
vprobe_reset inn_reset sum_reset dc 0 ac 0
iprobe_reset 0 inn_reset dc 0 ac 0

.control
set num_threads=1
set units=degrees

* print the operating point
op
let out_op = v(out)
let out_reset_op = v(out_reset)
print out_op out_reset_op

* inject voltage, then current, at the probes
echo running the Tian probe
alter vprobe acmag=1
alter vprobe_reset acmag=1
ac dec 40 1k 10g
alter vprobe acmag=0
alter vprobe_reset acmag=0
alter iprobe acmag=1
alter iprobe_reset acmag=1
ac dec 40 1k 10g

* combine the two runs into the loop gain
let loop = 1 / (1 / (2 * (ac1.i(vprobe) * ac2.v(inn) - ac1.v(inn) * ac2.i(vprobe)) + ac1.v(inn) + ac2.i(vprobe)) - 1)
let loop_reset = 1 / (1 / (2 * (ac1.i(vprobe_reset) * ac2.v(inn_reset) - ac1.v(inn_reset) * ac2.i(vprobe_reset)) + ac1.v(inn_reset) + ac2.i(vprobe_reset)) - 1)
let loop_db = db(loop)
let loop_phase = cph(loop)
let loop_reset_db = db(loop_reset)
let loop_reset_phase = cph(loop_reset)
let ota_db = db(ac1.v(out) / ac1.v(inn))

* find the crossovers
meas ac ugf_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase when loop_db=0 fall=1
meas ac ugf_reset_hz when loop_reset_db=0 fall=1
meas ac crossing_reset_phase find loop_reset_phase when loop_reset_db=0 fall=1
meas ac ota_ugf_hz when ota_db=0 fall=1
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + crossing_phase
let ugf_reset_mhz = ugf_reset_hz / 1e6
let pm_reset_deg = 180 + crossing_reset_phase
let ota_ugf_mhz = ota_ugf_hz / 1e6
let loop_dc_db = loop_db[0]
print ugf_mhz pm_deg ugf_reset_mhz pm_reset_deg ota_ugf_mhz loop_dc_db
.endc
.end
