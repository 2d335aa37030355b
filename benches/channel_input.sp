Input time constant of the channel macro
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include codes_20u.inc
.param vdd=1.8 vref=1.15 isensor=20u

* channel held in reset with the input on vdump, as when a signal step arrives in the flattop
Vrst_drive rst_drive 0 {vdd}
Vflip_drive flip_drive 0 {vdd}
Vswin_drive swin_drive 0 0
Vstrobe_drive strobe_drive 0 0
Vfast_drive fast_drive 0 0

* small-signal sensor current beside the bias
Isignal 0 in dc 0 ac 1

.control
set num_threads=1
echo "channel_input: pole of in at 20 uA through the macro, input on vdump"

* input pole, as the cascode's own row finds it
ac dec 200 100k 1g
let gain = mag(v(in))
let low_gain = gain[0]
meas ac pole_hz when gain=0.7071*low_gain fall=1
let input_tau_ns = 1e9/(2*pi*pole_hz)
echo "input_tau_ns = $&input_tau_ns"
.endc
.end
