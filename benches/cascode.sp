Input cascode levels
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_cascode.spice

* cascode gate and summing node as in the channel
Vcasc casc_source 0 0.8
Rcasc casc_source vcasc 1k
Ccasc vcasc 0 10p
Vdump dump_source 0 1.15
Rdump dump_source isig 100
Cdump isig 0 10p
Vprobe drain isig 0 ac 0

* sensor
Isensor 0 in dc 20u ac 1
Csensor in 0 1p

* route on in beyond the pad; the macro's extraction puts 1.2 fF there
Croute in 0 3f

Xcascode in drain vcasc 0 fcf_cascode

.control
set num_threads=1

* read in at both ends of the current range
dc Isensor 20u 126u 106u
let in_20ua_v = v(in)[0]
let in_126ua_v = v(in)[1]
echo "in_20ua_v = $&in_20ua_v"
echo "in_126ua_v = $&in_126ua_v"

* find the input pole at 20 uA
ac dec 100 100k 1g
let gain = mag(i(Vprobe))
let low_gain = gain[0]
meas ac pole_hz when gain=0.7071*low_gain fall=1
let input_tau_ns = 1e9/(2*pi*pole_hz)
echo "input_tau_ns = $&input_tau_ns"

* read the capacitance the cascode adds to isig at 1 MHz
alter Isensor ac = 0
alter Vprobe ac = 1
ac lin 1 1meg 1meg
let isig_cap_ff = abs(imag(i(Vprobe)/v(drain)))/(2*pi*1e6)*1e15
echo "isig_cap_ff = $&isig_cap_ff"
.endc
.end
