OTA open-loop gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_ota.spice
.include ../cells/fcf_bias.spice
.param vdd=1.8
.param vref=1.15

* feed the supply, reference and bias current
vsupply supply 0 {vdd}
rsupply supply vdd 1
vota_meter vdd vdd_ota 0
vreference ref_source 0 {vref}
rreference ref_source ref 100
creference ref 0 10p
ibench vdd ibias 10u
rbench vdd ibias 10meg
xbias ibias ib_ota ib_sink vdd 0 fcf_bias
vsink_replica ib_sink 0 1.2

* load the amplifier
xota ref inn out ib_ota vdd_ota 0 fcf_ota
cload out 0 0.52p

* hold the output at vref plus the offset
* The servo corner sits near 1e-10 Hz, so the loop is open at the 1 Hz test frequency.
voffset out offset_out 0
rservo offset_out servo 1g
cservo servo 0 1
vtest inn servo dc 0 ac 1

.control
set num_threads=1
compose targets values 0.20 0.22 0.25 0.30 0.35 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.15 1.20 1.25 1.31 1.35
let count = length(targets)
let outputs = vector(count)
let gains = vector(count)
let index = 0

* find the input level that the servo holds, so that offset cannot move the output points
alter voffset dc = 0
op
let held = v(inn)
set held_level = "$&held"
destroy all

* sweep the output and take the gain at 1 Hz
echo sweeping the output from 0.20 to 1.35 V
while index < count
  let shift = targets[index] - $held_level
  alter voffset dc = shift
  op
  let outputs[index] = v(out)
  ac lin 1 1 1
  let gains[index] = db(v(out) / (v(ref) - v(inn)))
  let level = outputs[index]
  let gain = gains[index]
  echo "  out $&level V  gain $&gain dB"
  destroy all
  let index = index + 1
end

* report the worst gain inside the working range
let inside = (outputs ge 0.2195) * (outputs le 1.3105)
let gain_min_db = vecmin(gains * inside + 1000 * (1 - inside))
let gain_low_db = gains[1]
let gain_mid_db = gains[13]
let gain_high_db = gains[16]
print gain_min_db gain_low_db gain_mid_db gain_high_db

* report the bias point at vref
alter voffset dc = 0
op
let ota_current_ua = i(vota_meter) * 1e6
let ota_power_mw = ota_current_ua * 1e-3 * v(vdd)
print ota_current_ua ota_power_mw
.endc
.end
