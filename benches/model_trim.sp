* Filter core trim window for the channel model

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/fcf_bias.spice
.include ../cells/fcf_ota.spice
.include ../cells/fcf_core.spice
.include ../cells/fcf_flip_drive.spice
.include ../cells/fcf_comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vref=1.15 isensor=65u
.param isig_cap=97f
.include core_block.inc

* a coarse trim step: reset, a 40 ns window and a hold, with no current
Vrst_drive rst_drive 0 PWL(0 {vdd} 40n {vdd} 40.2n 0)
Vswin_drive swin_drive 0 PWL(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0)
Vflip_drive flip_drive 0 0
Vstrobe_drive strobe_drive 0 0
Vfast_drive fast_drive 0 0
Iresidual 0 isig 0

.tran 0.1n 110n 0 1n
.save v(out)

.control
set num_threads=1
echo "model_trim: trim window of the core alone"
run

* output at the strobe, 20 ns after the window
meas tran trim_out find v(out) at=100n
.endc

.end
