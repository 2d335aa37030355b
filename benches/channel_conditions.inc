* Bench conditions for the whole channel

* KLU sparse solver, about a fifth faster than the default on the channel
.option klu

.include supplies.inc
.include control_buffers.inc

* the channel, loaded by the ADC
Xdut in vcasc vref vdump ibias rst swin flip strobe bias_fast c0 c1 c2 c3 f0 f1 f2 f3 out dec vdd 0 vsss fcf_channel
Cload out 0 0.5p
