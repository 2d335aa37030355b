* Loop gain of the drawn core, integrating configuration

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_core.spice
.include ../cells/fcf_ota.spice
.param vdd=1.8 vref=1.15

* supply and references
Vsupply vdd 0 {vdd}
Vref vref 0 {vref}
Vdump vdump 0 {vref}

* bias current with 10 Mohm in parallel
Ibias ib 0 10u
Rbias ib 0 10Meg

* phases held unflipped, reset off, input dumped
Vphu phu 0 {vdd}
Vphu_b phu_b 0 0
Vphf phf 0 0
Vphf_b phf_b 0 {vdd}
Vrstn rstn 0 0
Vrstp rstp 0 {vdd}
Vphs phs 0 0
Vphs_b phs_b 0 {vdd}
Vphd phd 0 {vdd}
Vphd_b phd_b 0 0

Xdut isig vdump vref inn sum out ib phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd 0 fcf_core
Cload out 0 0.5p

* operating point path: 10 Gohm puts the pole near 16 Hz
Rdc out sum 10G

* Tian probe: voltage from sum (feedback side) to inn, current into sum
Vprobe sum inn dc 0 ac 1
Iprobe 0 sum dc 0 ac 0

.control
set num_threads=1

* operating point
op
let out_op = v(out)
echo "out_op_v = $&out_op"

* voltage, then current, at the probe
ac dec 40 1k 10g
let vx_v = v(sum)
let ix_v = i(Vprobe)
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 1k 10g

* loop gain and its margin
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
.endc

.end
