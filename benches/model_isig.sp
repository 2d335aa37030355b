* Sink, bias and cascode seen from isig

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_bias.spice
.include ../cells/fcf_cascode.spice
.include ../cells/fcf_sink.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vref=1.15 isensor=65u
.include supplies.inc
.include control_buffers.inc

* blocks, isig held at the reference as the dump switch holds it
Xcascode in isig vcasc 0 fcf_cascode
Xbias ibias ib_ota ib_sink vdd 0 fcf_bias
Xsink isig ib_sink bias_fast c0 c1 c2 c3 f0 f1 f2 f3 vdd 0 vsss fcf_sink
Visig isig vref dc 0 ac 1
Rota_bias ib_ota vdd 10k

* static controls
Vrst_drive rst_drive 0 0
Vswin_drive swin_drive 0 0
Vflip_drive flip_drive 0 0
Vstrobe_drive strobe_drive 0 0
Vfast_drive fast_drive 0 0
Vc0 c0_drive 0 0
Vc1 c1_drive 0 0
Vc2 c2_drive 0 0
Vc3 c3_drive 0 0
Vf0 f0_drive 0 0
Vf1 f1_drive 0 0
Vf2 f2_drive 0 0
Vf3 f3_drive 0 0

.control
set num_threads=1
echo "model_isig: sink bits, cascode gain and isig capacitance"

* sink at code zero, sensor off
let sensor = @Isensor[dc]
set sensor = "$&sensor"
alter Isensor dc = 0
op
let logic_high = v(vlogic)
set logic_high = "$&logic_high"
let zero = -i(Visig)
set zero = "$&zero"
let sink_zero_ua = zero * 1e6
echo "sink_zero_ua = $&sink_zero_ua"

* each bit alone
foreach bit c0 c1 c2 c3 f0 f1 f2 f3
  alter V$bit dc = $logic_high
  op
  let bit_ua = (-i(Visig) - $zero) * 1e6
  echo "$bit = $&bit_ua"
  alter V$bit dc = 0
end

* cascode current gain over 10 uA about the sensor bias
alter Isensor dc = $sensor
op
let low = i(Visig)
set low = "$&low"
let raised = $sensor + 10u
alter Isensor dc = $&raised
op
let cascode_gain = (i(Visig) - $low) / 10u
echo "cascode_gain = $&cascode_gain"

* capacitance on isig at 1 MHz, sensor at its bias
alter Isensor dc = $sensor
ac lin 1 1meg 1meg
let isig_cap_ff = abs(imag(i(Visig))) / (2 * pi * 1e6) * 1e15
echo "isig_cap_ff = $&isig_cap_ff"
.endc

.end
