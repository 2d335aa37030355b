Sink bias line noise
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_sink.spice

* supplies and bias
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreturn vsss 0 0
Ibias vdd ib_sink dc 10u ac 1
Visig isig 0 1.15
Hsense sense 0 Visig 1

* code c 1110, f 1000 sinks 109.8 uA
Vhigh high 0 {vdd}
Rc0 0 c0 100
Rc1 high c1 100
Rc2 high c2 100
Rc3 high c3 100
Rf0 0 f0 100
Rf1 0 f1 100
Rf2 0 f2 100
Rf3 high f3 100

Xsink isig ib_sink 0 c0 c1 c2 c3 f0 f1 f2 f3 vdd 0 vsss fcf_sink

.control
set num_threads=1

* find the line-to-output transconductance
dc Ibias 9.95u 10.05u 0.1u
let sink = -i(Visig)
let line = v(xsink.cascode_gate)
let line_gm = (sink[1] - sink[0])/(line[1] - line[0])
set line_gm_value = $&line_gm
let sink_ua = sink[0]*1e6
echo "sink_ua = $&sink_ua"

* integrate the output current noise
noise v(sense) Ibias dec 20 1meg 10meg 1
let dac_noise_na = onoise_total*1e9
set dac_noise_value = $&dac_noise_na

* integrate the line noise and refer it to the output
noise v(xsink.cascode_gate) Ibias dec 20 1meg 10meg 1
let line_noise_na = onoise_total*$line_gm_value*1e9
let dac_noise_na = $dac_noise_value
let resistor_noise_na = sqrt(dac_noise_na^2 - line_noise_na^2)
let line_noise_pct = 100*line_noise_na/resistor_noise_na
echo "dac_noise_na = $&dac_noise_na"
echo "line_noise_na = $&line_noise_na"
echo "line_noise_pct = $&line_noise_pct"
.endc
.end
