* Readout channel

.subckt fcf_channel in vcasc vref vdump ibias rst swin flip strobe bias_fast c0 c1 c2 c3 f0 f1 f2 f3 out dec vdd vss vsss
Xcascode in isig vcasc vss fcf_cascode
Xbias ibias ib_ota ib_sink vdd vss fcf_bias
Xsink isig ib_sink bias_fast c0 c1 c2 c3 f0 f1 f2 f3 vdd vss vsss fcf_sink

* filter, OTA input and summing node joined here
Xdrive rst swin flip phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd vss fcf_flip_drive
Xcore isig vdump vref sum sum out ib_ota phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd vss fcf_core

* residual sign: dec is high while out is below vref
Xcomparator vref out strobe dec vdd vss fcf_comparator
.ends fcf_channel
