* Kit buffers on the control pins

Xbuf_rst rst_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
Xbuf_swin swin_drive 0 0 vlogic vlogic swin sky130_fd_sc_hd__buf_2
Xbuf_flip flip_drive 0 0 vlogic vlogic flip sky130_fd_sc_hd__buf_2
Xbuf_strobe strobe_drive 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_2
Xbuf_c0 c0_drive 0 0 vlogic vlogic c0 sky130_fd_sc_hd__buf_2
Xbuf_c1 c1_drive 0 0 vlogic vlogic c1 sky130_fd_sc_hd__buf_2
Xbuf_c2 c2_drive 0 0 vlogic vlogic c2 sky130_fd_sc_hd__buf_2
Xbuf_c3 c3_drive 0 0 vlogic vlogic c3 sky130_fd_sc_hd__buf_2
Xbuf_f0 f0_drive 0 0 vlogic vlogic f0 sky130_fd_sc_hd__buf_2
Xbuf_f1 f1_drive 0 0 vlogic vlogic f1 sky130_fd_sc_hd__buf_2
Xbuf_f2 f2_drive 0 0 vlogic vlogic f2 sky130_fd_sc_hd__buf_2
Xbuf_f3 f3_drive 0 0 vlogic vlogic f3 sky130_fd_sc_hd__buf_2
Xbuf_fast fast_drive 0 0 vlogic vlogic bias_fast sky130_fd_sc_hd__buf_2
