OTA settling and slew
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_ota.spice
.include ../cells/fcf_bias.spice
.param vdd=1.8
.param vref=1.15

* feed the supply, reference and bias current
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference ref_source 0 {vref}
rreference ref_source ref 100
creference ref 0 10p
ibench vdd ibias 10u
rbench vdd ibias 10meg
xbias ibias ib_ota ib_sink vdd 0 fcf_bias
vsink_replica ib_sink 0 1.2

* close the loop through Cf and two flip gates
xota ref inn out ib_ota vdd 0 fcf_ota
cload out 0 0.52p
rgate_out out cf_out 1.3k
xcf cf_sum cf_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rgate_sum cf_sum inn 1.3k
csum inn 0 0.25p
rdc out inn 10g

* inject 0.8 pC as a 50 ns window ramp, then as fast steps up and down
iwindow inn 0 pulse(0 -16u 10n 2n 2n 48n 10u)
istep_up 0 inn pulse(0 -400u 400n 0.5n 0.5n 1.5n 10u)
istep_down 0 inn pulse(0 400u 800n 0.5n 0.5n 1.5n 10u)

.tran 0.02n 1200n 0 0.05n

.control
set num_threads=1
run

* find the settled levels at the end of each hold
meas tran ramp_final find v(out) at=390n
meas tran rise_final find v(out) at=790n
meas tran fall_final find v(out) at=1190n

* take the last time outside 1 mV of each settled level
let error = abs(v(out) - ramp_final) gt 1m
let late = error * (time gt 62n) * (time lt 390n) * time
let settle_ramp_ns = (vecmax(late) - 62n) * 1e9
let error = abs(v(out) - rise_final) gt 1m
let late = error * (time gt 400n) * (time lt 790n) * time
let settle_rise_ns = (vecmax(late) - 400n) * 1e9
let error = abs(v(out) - fall_final) gt 1m
let late = error * (time gt 800n) * (time lt 1190n) * time
let settle_fall_ns = (vecmax(late) - 800n) * 1e9
print settle_ramp_ns settle_rise_ns settle_fall_ns

* time the middle 60% of each fast step
let swing = rise_final - ramp_final
let low_mark = ramp_final + 0.2 * swing
let high_mark = ramp_final + 0.8 * swing
meas tran rise_start when v(out)=$&low_mark rise=1 from=400n
meas tran rise_end when v(out)=$&high_mark rise=1 from=400n
meas tran fall_start when v(out)=$&high_mark fall=1 from=800n
meas tran fall_end when v(out)=$&low_mark fall=1 from=800n
let slew_rise_vus = 0.6 * swing / (rise_end - rise_start) / 1e6
let slew_fall_vus = 0.6 * swing / (fall_end - fall_start) / 1e6
print slew_rise_vus slew_fall_vus

* report the overshoot of each fast step
meas tran rise_peak max v(out) from=400n to=790n
meas tran fall_peak min v(out) from=800n to=1190n
let overshoot_rise_mv = (rise_peak - rise_final) * 1e3
let overshoot_fall_mv = (fall_final - fall_peak) * 1e3
print overshoot_rise_mv overshoot_fall_mv
.endc
.end
