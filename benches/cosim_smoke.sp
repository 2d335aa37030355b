Sequencer through d_cosim
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply
vsupply vdd 0 {vdd}

* clock, reset and trim request, then a second reset that loads stored codes
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
* Each release leads the edge on which the logic leaves reset by the synchroniser's two cycles.
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vdd} 2500n {vdd} 2500.1n 0 2582n 0 2582.1n {vdd})
vtrim trim 0 pwl(0 {vdd} 2450n {vdd} 2450.1n 0)
vload load 0 pwl(0 0 2450n 0 2450.1n {vdd})

* stored codes: coarse 0101, fine 1010
vcoarse_high coarse_high 0 {vdd}
vcoarse_low coarse_low 0 0

* Decision pattern 1 0 1 1 for the coarse steps and 0 1 1 0 for the fine
* steps, so the trim must end at coarse 1011 and fine 0110. Each level is
* held across its decision edge (125, 225, 325, 425, 585, 745, 905, 1065 ns).
vdec dec 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 250n 0 250.2n {vdd}
+ 450n {vdd} 450.2n 0 610n 0 610.2n {vdd} 930n {vdd} 930.2n 0)

* Bridges and d_cosim run well under their 1 ns defaults, so the edges on
* the pins come from the kit buffers: 10 ps in, 300 ps through the logic
* (about a kit flop's clock to output) and 100 ps edges out.

* bridges into the logic
aclock_in [clk rst_n trim dec load coarse_low coarse_high] [clk_d rst_n_d trim_d dec_d load_d low_d high_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer
asequencer [clk_d rst_n_d trim_d dec_d load_d low_d high_d low_d high_d high_d low_d high_d low_d]
+ [rst_d swin_d flip_d strobe_d c3_d c2_d c1_d c0_d f3_d f2_d f1_d f0_d done_d sample_d fast_d]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/fcf_ctrl_cosim.so" delay=300p

* bridges out of the logic
adrive [rst_d swin_d flip_d strobe_d c3_d c2_d c1_d c0_d f3_d f2_d f1_d f0_d done_d sample_d fast_d]
+ [rst_l swin_l flip_l strobe_l c3_l c2_l c1_l c0_l f3_l f2_l f1_l f0_l done_l sample_l fast_l]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* pin drivers
xbuf_rst rst_l 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_swin swin_l 0 0 vdd vdd swin sky130_fd_sc_hd__buf_2
xbuf_flip flip_l 0 0 vdd vdd flip sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_l 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_c3 c3_l 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf_c2 c2_l 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf_c1 c1_l 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf_c0 c0_l 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf_f3 f3_l 0 0 vdd vdd f3 sky130_fd_sc_hd__buf_2
xbuf_f2 f2_l 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
xbuf_f1 f1_l 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_2
xbuf_f0 f0_l 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_2
xbuf_done done_l 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_sample sample_l 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

* pin loads, switch drivers and wiring
cload_rst rst 0 30f
cload_swin swin 0 30f
cload_flip flip 0 30f
cload_strobe strobe 0 30f
cload_c3 c3 0 20f
cload_c2 c2 0 20f
cload_c1 c1 0 20f
cload_c0 c0 0 20f
cload_f3 f3 0 20f
cload_f2 f2 0 20f
cload_f1 f1 0 20f
cload_f0 f0 0 20f
cload_done done 0 20f
cload_sample sample 0 20f

.tran 0.1n 3.2u

* windows on the analog side: trim coarse, trim fine, frame
.meas tran coarse_window trig v(swin) val={vdd/2} rise=1 targ v(swin) val={vdd/2} fall=1
.meas tran fine_window trig v(swin) val={vdd/2} rise=5 targ v(swin) val={vdd/2} fall=5
.meas tran window1 trig v(swin) val={vdd/2} rise=9 targ v(swin) val={vdd/2} fall=9
.meas tran window2 trig v(swin) val={vdd/2} rise=10 targ v(swin) val={vdd/2} fall=10
.meas tran coarse_window_ns param='coarse_window*1e9'
.meas tran fine_window_ns param='fine_window*1e9'
.meas tran window1_ns param='window1*1e9'
.meas tran window2_ns param='window2*1e9'
.meas tran window_mismatch_ps param='(window2 - window1)*1e12'

* frame order
.meas tran flip_delay trig v(swin) val={vdd/2} fall=9 targ v(flip) val={vdd/2} rise=1
.meas tran sample_delay trig v(swin) val={vdd/2} fall=10 targ v(sample) val={vdd/2} rise=1
.meas tran reset_delay trig v(sample) val={vdd/2} rise=1 targ v(rst) val={vdd/2} rise=10
.meas tran unflip_delay trig v(rst) val={vdd/2} rise=10 targ v(flip) val={vdd/2} fall=1
.meas tran frame_period trig v(sample) val={vdd/2} rise=1 targ v(sample) val={vdd/2} rise=2
.meas tran flip_after_window1_ns param='flip_delay*1e9'
.meas tran sample_after_window2_ns param='sample_delay*1e9'
.meas tran rst_after_sample_ns param='reset_delay*1e9'
.meas tran unflip_after_rst_ns param='unflip_delay*1e9'
.meas tran frame_ns param='frame_period*1e9'

* filter bypass released on the edge after rst_n has passed the synchroniser
.meas tran fast_release trig v(rst_n) val={vdd/2} rise=1 targ v(fast_l) val={vdd/2} fall=1
.meas tran fast_after_release_ns param='fast_release*1e9'

* trim length and final codes
.meas tran trim_length trig v(rst_n) val={vdd/2} rise=1 targ v(done) val={vdd/2} rise=1
.meas tran trim_ns param='trim_length*1e9'
.meas tran c3_v find v(c3) at=2.4u
.meas tran c2_v find v(c2) at=2.4u
.meas tran c1_v find v(c1) at=2.4u
.meas tran c0_v find v(c0) at=2.4u
.meas tran f3_v find v(f3) at=2.4u
.meas tran f2_v find v(f2) at=2.4u
.meas tran f1_v find v(f1) at=2.4u
.meas tran f0_v find v(f0) at=2.4u
.meas tran coarse_code param='8*(c3_v > vdd/2) + 4*(c2_v > vdd/2) + 2*(c1_v > vdd/2) + (c0_v > vdd/2)'
.meas tran fine_code param='8*(f3_v > vdd/2) + 4*(f2_v > vdd/2) + 2*(f1_v > vdd/2) + (f0_v > vdd/2)'

* stored codes after the load, which must read coarse 5 and fine 10
.meas tran load_length trig v(rst_n) val={vdd/2} rise=2 targ v(done) val={vdd/2} rise=2
.meas tran load_ns param='load_length*1e9'
.meas tran c3_load find v(c3) at=3.1u
.meas tran c2_load find v(c2) at=3.1u
.meas tran c1_load find v(c1) at=3.1u
.meas tran c0_load find v(c0) at=3.1u
.meas tran f3_load find v(f3) at=3.1u
.meas tran f2_load find v(f2) at=3.1u
.meas tran f1_load find v(f1) at=3.1u
.meas tran f0_load find v(f0) at=3.1u
.meas tran loaded_coarse param='8*(c3_load > vdd/2) + 4*(c2_load > vdd/2) + 2*(c1_load > vdd/2) + (c0_load > vdd/2)'
.meas tran loaded_fine param='8*(f3_load > vdd/2) + 4*(f2_load > vdd/2) + 2*(f1_load > vdd/2) + (f0_load > vdd/2)'

.control
set num_threads=1
.endc

.end
