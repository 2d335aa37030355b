Flip drive non-overlap
.param vdd=1.8
.param vref=1.15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/fcf_flip_drive.spice

* supplies, the kit buffers on their own
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic vlogic 0 {vdd}

* controls through kit buffers: flip toggles first, then swin, rst stays low
vflip flip_source 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
vswin swin_source 0 pwl(0 0 70n 0 70.1n {vdd} 100n {vdd} 100.1n 0)
vrst rst_source 0 0
xbuf_flip flip_source 0 0 vlogic vlogic flip sky130_fd_sc_hd__buf_2
xbuf_swin swin_source 0 0 vlogic vlogic swin sky130_fd_sc_hd__buf_2
xbuf_rst rst_source 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2

xdut rst swin flip phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd 0 fcf_flip_drive

* core switch gates on each line, their channels at vref
vchannel channel 0 {vref}
xload_phu channel phu channel 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
xload_phu_b channel phu_b channel vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15
xload_phf channel phf channel 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
xload_phf_b channel phf_b channel vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15
xload_rstn channel rstn channel 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xload_rstp channel rstp channel vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
xload_phs channel phs channel 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xload_phs_b channel phs_b channel vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xload_phd channel phd channel 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xload_phd_b channel phd_b channel vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

.control
set num_threads=1
echo toggling flip and swin both ways
tran 10p 130n
let half = vdd / 2

* A gate is off once both of its devices are, and on once either is.
meas tran u_n_fall when v(phu)=half fall=1 from=5n to=35n
meas tran u_p_rise when v(phu_b)=half rise=1 from=5n to=35n
meas tran f_n_rise when v(phf)=half rise=1 from=5n to=35n
meas tran f_p_fall when v(phf_b)=half fall=1 from=5n to=35n
meas tran f_n_fall when v(phf)=half fall=1 from=35n to=65n
meas tran f_p_rise when v(phf_b)=half rise=1 from=35n to=65n
meas tran u_n_rise when v(phu)=half rise=1 from=35n to=65n
meas tran u_p_fall when v(phu_b)=half fall=1 from=35n to=65n
meas tran d_n_fall when v(phd)=half fall=1 from=65n to=95n
meas tran d_p_rise when v(phd_b)=half rise=1 from=65n to=95n
meas tran s_n_rise when v(phs)=half rise=1 from=65n to=95n
meas tran s_p_fall when v(phs_b)=half fall=1 from=65n to=95n
meas tran s_n_fall when v(phs)=half fall=1 from=95n to=125n
meas tran s_p_rise when v(phs_b)=half rise=1 from=95n to=125n
meas tran d_n_rise when v(phd)=half rise=1 from=95n to=125n
meas tran d_p_fall when v(phd_b)=half fall=1 from=95n to=125n

let flip_rise_gap_ns = (min(f_n_rise, f_p_fall) - max(u_n_fall, u_p_rise)) * 1e9
let flip_fall_gap_ns = (min(u_n_rise, u_p_fall) - max(f_n_fall, f_p_rise)) * 1e9
let swin_rise_gap_ns = (min(s_n_rise, s_p_fall) - max(d_n_fall, d_p_rise)) * 1e9
let swin_fall_gap_ns = (min(d_n_rise, d_p_fall) - max(s_n_fall, s_p_rise)) * 1e9
let nonoverlap_gap_ns = min(min(flip_rise_gap_ns, flip_fall_gap_ns), min(swin_rise_gap_ns, swin_fall_gap_ns))
print flip_rise_gap_ns flip_fall_gap_ns swin_rise_gap_ns swin_fall_gap_ns nonoverlap_gap_ns
.endc
.end
