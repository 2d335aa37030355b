* Channel blocks with the OTA input apart

.include supplies.inc
.include control_buffers.inc

* blocks, the loop open between sum and inn
Xcascode in isig vcasc 0 fcf_cascode
Xbias ibias ib_ota ib_sink vdd 0 fcf_bias
Xsink isig ib_sink bias_fast c0 c1 c2 c3 f0 f1 f2 f3 vdd 0 vsss fcf_sink
Xdrive rst swin flip phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd 0 fcf_flip_drive
Xcore isig vdump vref inn sum out ib_ota phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd 0 fcf_core
Xcomparator vref out strobe dec vdd 0 fcf_comparator
Cload out 0 0.5p

* static controls through kit buffers, unflipped
Vrst_drive rst_drive 0 {vdd * in_reset}
Vswin_drive swin_drive 0 {vdd * in_window}
Vflip_drive flip_drive 0 0
Vstrobe_drive strobe_drive 0 0
Vfast_drive fast_drive 0 0
