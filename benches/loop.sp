* Loop gain of the integrating configuration

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vref=1.15 isensor=65u in_reset=0 in_window=0

.include composed_blocks.inc
.include codes_65u.inc

* operating point path: 10 Gohm puts the pole near 16 Hz
Rdc out sum 10G

* Tian probe: voltage from sum (feedback side) to inn, current into sum
Vprobe sum inn dc 0 ac 1
Iprobe 0 sum dc 0 ac 0

.control
set num_threads=1
* integrating configuration
op
let out_op = v(out)
echo "out_op_v = $&out_op"
ac dec 40 1k 10g
let vx_v = v(sum)
let ix_v = i(Vprobe)
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 1k 10g
let gain = -1 / (1 - 1 / (2 * (ac1.ix_v * v(sum) - ac1.vx_v * i(Vprobe)) + ac1.vx_v + i(Vprobe)))
let gain_mag = mag(gain)
let gain_deg = cph(gain) * 180 / pi
let dc_gain_db = db(gain[0])
meas ac crossover when gain_mag=1 fall=1
meas ac phase_at_crossover find gain_deg at=crossover
let pm = 180 + phase_at_crossover
let ugf_mhz = crossover / 1e6
echo "loop_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"

* reset: Cf shorted, the loop closes through the flip gates and the reset switch
alterparam in_reset = 1
reset
op
let out_op_reset = v(out)
echo "out_op_reset_v = $&out_op_reset"
ac dec 40 1k 10g
let vx_v = v(sum)
let ix_v = i(Vprobe)
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 1k 10g
let gain = -1 / (1 - 1 / (2 * (ac3.ix_v * v(sum) - ac3.vx_v * i(Vprobe)) + ac3.vx_v + i(Vprobe)))
let gain_mag = mag(gain)
let gain_deg = cph(gain) * 180 / pi
meas ac crossover_reset when gain_mag=1 fall=1
meas ac phase_at_crossover_reset find gain_deg at=crossover_reset
let pm_reset = 180 + phase_at_crossover_reset
let ugf_reset_mhz = crossover_reset / 1e6
echo "crossover_reset_mhz = $&ugf_reset_mhz"
echo "pm_reset_deg = $&pm_reset"
.endc

.end
