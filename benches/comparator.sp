Comparator decision and offset
.param vdd=1.8
.param vref=1.15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/fcf_comparator.spice

* supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* reference on inp, as the channel's vref
vref_source ref_source 0 {vref}
rref ref_source inp 100
cref inp 0 10p

* Filter output on inn: the OTA's output seen through 1 kohm with the 0.5 pF
* load. Steps land in the precharge half of each 20 ns strobe period. The input
* starts settled at +1 mV, so the two 1 mV decisions follow only a 2 mV step.
* The recovery from a large overdrive is the comparator_recovery bench's.
*   30 ns  -1 mV, dec rises      50 ns  +1 mV, dec falls
*   70 ns  0.2 V                 90 ns  1.6 V
*  110 ns  ramp 10 mV/ns with clk low, 130 ns the same with clk high
*  170 ns  offset ramp from -25 mV to +25 mV over 100 strobes
vinn_source inn_source 0 pwl(0 {vref+0.001}
+ 21n {vref+0.001} 22n {vref-0.001} 41n {vref-0.001} 42n {vref+0.001}
+ 61n {vref+0.001} 62n 0.2 81n 0.2 82n 1.6 101n 1.6 102n {vref}
+ 120.5n {vref} 129.5n {vref+0.09} 132n {vref+0.09} 139.5n {vref+0.165}
+ 141n {vref+0.165} 142n {vref-0.025} 160n {vref-0.025} 2160n {vref+0.025})
rinn inn_source inn_node 1k
cinn inn_node 0 0.5p
vinn_current inn_node inn 0

* strobe through a kit buffer on its own supply, as from the logic
vlogic logic 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk_buffer clk_source 0 0 logic logic clk sky130_fd_sc_hd__buf_2
cclk clk 0 10f

* comparator, dec loaded by a logic input and its wire
xdut inp inn clk dec vdd 0 fcf_comparator
cdec dec 0 10f

.tran 50p 2.2u

* decision delay for 1 mV of settled input, each sign
.meas tran delay_plus trig v(clk) val={vdd/2} td=25n rise=1 targ v(dec) val={vdd/2} td=25n rise=1
.meas tran delay_minus trig v(clk) val={vdd/2} td=45n rise=1 targ v(dec) val={vdd/2} td=45n fall=1
.meas tran delay_plus_1mv_ns param='delay_plus*1e9'
.meas tran delay_minus_1mv_ns param='delay_minus*1e9'
.meas tran decision_delay_ns param='max(delay_plus, delay_minus)*1e9'

* decisions at the ends of the trim's range
.meas tran dec_at_low_inn find v(dec) at=78n
.meas tran dec_at_high_inn find v(dec) at=98n
.meas tran dec_low_inn param='dec_at_low_inn > vdd/2'
.meas tran dec_high_inn param='dec_at_high_inn > vdd/2'

* kickback on inn for a 1 mV decision
.meas tran kick_low min v(inn) from=30n to=40n
.meas tran kick_high max v(inn) from=30n to=40n
.meas tran kickback_mv param='max(abs(kick_low - vref + 0.001), abs(kick_high - vref + 0.001))*1e3'

* input capacitance, precharged and evaluated, from 10 mV/ns ramps
.meas tran cin_pre_current avg i(vinn_current) from=124n to=129n
.meas tran cin_eval_current avg i(vinn_current) from=134n to=139n
.meas tran cin_precharge_ff param='cin_pre_current/1e7*1e15'
.meas tran cin_evaluate_ff param='cin_eval_current/1e7*1e15'

* supply current, strobing at 50 MHz and between strobes
.meas tran supply_current avg i(vsupply) from=170n to=570n
.meas tran supply_ua param='-supply_current*1e6'
.meas tran idle_current avg i(vsupply) from=2103n to=2109n
.meas tran idle_ua param='-idle_current*1e6'

* offset: inn minus vref where dec first falls on the ramp, 0.5 mV a strobe
.meas tran inn_at_flip find v(inn_source) when v(dec)={vdd/2} fall=1 td=170n
.meas tran offset_mv param='(inn_at_flip - vref)*1e3'

.control
set num_threads=1
.endc

.end
