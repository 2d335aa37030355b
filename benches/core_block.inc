* Filter core with its drive, bias and comparator load

* KLU sparse solver, as for the whole channel
.option klu

.include supplies.inc

* sensor source unused here, returned to ground
Rsensor in 0 1k

* blocks; the bench drives isig, loaded by the sink's and cascode's capacitance
Xbias ibias ib_ota ib_sink vdd 0 fcf_bias
Vsink_replica ib_sink 0 1.37
Xdrive rst swin flip phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd 0 fcf_flip_drive
Xcore isig vdump vref sum sum out ib_ota phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd 0 fcf_core
Xcomparator vref out strobe dec vdd 0 fcf_comparator
Cload out 0 0.5p
Cisig isig 0 {isig_cap}

* kit buffers on the control pins
Xbuf_rst rst_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
Xbuf_swin swin_drive 0 0 vlogic vlogic swin sky130_fd_sc_hd__buf_2
Xbuf_flip flip_drive 0 0 vlogic vlogic flip sky130_fd_sc_hd__buf_2
Xbuf_strobe strobe_drive 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_2
