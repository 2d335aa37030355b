* Sequencer through d_cosim

* 100 MHz clock, gated by run so that a bench can hold a phase
* The clock is a digital oscillator, rising at 5 ns and every 10 ns after. An analog
* pulse source would force the solver onto two short edges every 5 ns for nothing.
Vclock_control clock_control 0 1
aclock clock_control clock_free_d clock_oscillator
.model clock_oscillator d_osc cntl_array=[0 2] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p
* rst_n rises at 2 ns, and the logic leaves reset on the edge at 25 ns, after its synchroniser's two edges
.param reset_release=2n
Vrst_n rst_n 0 PWL(0 0 {reset_release} 0 {reset_release + 0.1n} {vdd})
.param trim_request=1
Vtrim trim 0 {vdd * trim_request}

* load held low, and the stored code pins tied to it
Vload load 0 0

* into the logic
ato_logic [run rst_n trim dec load] [run_d rst_n_d trim_d dec_d load_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclock_gate [clock_free_d run_d] clock_d clock_gate
.model clock_gate d_and rise_delay=10p fall_delay=10p

* sequencer
asequencer [clock_d rst_n_d trim_d dec_d load_d load_d load_d load_d load_d load_d load_d load_d load_d]
+ [rst_d swin_d flip_d strobe_d c3_d c2_d c1_d c0_d f3_d f2_d f1_d f0_d done_d sample_d fast_d]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/fcf_ctrl_cosim.so" delay=300p

* out of the logic, into the kit buffers
ato_analog [rst_d swin_d flip_d strobe_d c3_d c2_d c1_d c0_d f3_d f2_d f1_d f0_d done_d sample_d fast_d]
+ [rst_drive swin_drive flip_drive strobe_drive c3_drive c2_drive c1_drive c0_drive f3_drive f2_drive f1_drive f0_drive done sample_drive fast_drive]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* sample edge to the ADC through a kit buffer, as the control pins are driven
Xbuf_sample sample_drive 0 0 vlogic vlogic sample sky130_fd_sc_hd__buf_2
Cload_sample sample 0 20f
