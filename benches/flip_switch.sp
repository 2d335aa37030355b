* Flip network switch resistance

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_core.spice
.include ../cells/fcf_ota.spice
.include ../cells/fcf_flip_drive.spice
.param vdd=1.8 vref=1.15

* flipped and in reset, with 10 mV from out to sum, so the current into sum runs
* out -> bottom -> reset -> top -> sum. The OTA is off (ib at vdd).
Vdd vdd 0 {vdd}
Vsum sum 0 {vref}
Vref vref 0 {vref}
Vout out 0 {vref + 0.01}
Vdump vdump 0 {vref}
Visig isig 0 {vref}
Vrst rst 0 {vdd}
Vswin swin 0 0
Vflip flip 0 {vdd}
Xdrive rst swin flip phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd 0 fcf_flip_drive
Xdut isig vdump vref sum sum out vdd phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd 0 fcf_core

.control
set num_threads=1
op
let path_current = i(Vsum)
let r_out_bot = (v(out) - v(xdut.bot)) / path_current
let r_reset = (v(xdut.bot) - v(xdut.top)) / path_current
let r_top_sum = (v(xdut.top) - v(sum)) / path_current
let r_flip_pair = r_out_bot + r_top_sum
print r_out_bot r_top_sum r_flip_pair r_reset
.endc

.end
