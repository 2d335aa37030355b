* Filter core frames for the channel model

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_bias.spice
.include ../cells/fcf_ota.spice
.include ../cells/fcf_core.spice
.include ../cells/fcf_flip_drive.spice
.include ../cells/fcf_comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vref=1.15 isensor=65u
.param isig_cap=97f signal=16u residual=3u
.include core_block.inc
.include frame_controls.inc

* residual steps in reset: warm-up and zero, then +residual, zero and -residual
Iresidual 0 isig PWL(0 0 450n 0 452n {residual} 670n {residual} 672n 0 890n 0 892n {-residual} 1110n {-residual} 1112n 0)

* signal in window 2 of the last frame only
Bsignal 0 isig I = {signal} * v(sig_window) * (time > 1120n)

.tran 0.1n 1320n 0 1n
.save v(out) i(Vdump_src) v(sig_window)

.control
set num_threads=1
echo "model_core: rest, residual and signal frames of the core alone"
run

* output at each sample edge, 210 ns into the frame
meas tran rest find v(out) at=430n
meas tran plus find v(out) at=650n
meas tran zero find v(out) at=870n
meas tran minus find v(out) at=1090n
meas tran signal_out find v(out) at=1310n

* charge dumped into VDUMP from the flattop to the sample, zero and signal frames
meas tran zero_charge integ i(Vdump_src) from=270n to=430n
meas tran signal_charge integ i(Vdump_src) from=1150n to=1310n
meas tran signal_span integ v(sig_window) from=1150n to=1310n
echo "dump_zero = $&zero_charge"
echo "dump_signal = $&signal_charge"
echo "signal_time = $&signal_span"
.endc

.end
