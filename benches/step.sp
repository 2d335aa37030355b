* Full-scale step with held phases

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include codes_65u.inc
.param vdd=1.8 vref=1.15 isensor=65u

* frame 0 as usual; frame 1 holds its settle phase (390-790 ns) and reset phase (790-1190 ns)
Vrst_drive rst_drive 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 220n 0 220.2n {vdd} 260n {vdd} 260.2n 0 790n 0 790.2n {vdd} 1190n {vdd} 1190.2n 0)
Vflip_drive flip_drive 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 100n 0 100.2n {vdd} 230n {vdd} 230.2n 0 320n 0 320.2n {vdd} 800n {vdd} 800.2n 0)
Vswin_drive swin_drive 0 PWL(0 0 40n 0 40.2n {vdd} 90n {vdd} 90.2n 0 120n 0 120.2n {vdd} 170n {vdd} 170.2n 0
+ 260n 0 260.2n {vdd} 310n {vdd} 310.2n 0 340n 0 340.2n {vdd} 390n {vdd} 390.2n 0 1190n 0 1190.2n {vdd})
Vstrobe_drive strobe_drive 0 0
Vfast_drive fast_drive 0 0

* full scale, 16 uA through window 2 of both frames
Isignal 0 in PWL(0 0 105n 0 107n 16u 193n 16u 195n 0 325n 0 327n 16u 413n 16u 415n 0)

.tran 0.1n 1200n 0 1n
.save v(out)

.control
set num_threads=1
echo "step: full-scale frame, then settle and reset held 400 ns"
run

* waveform for the settling script: window 2 ends at 390.2 ns, reset starts at 790.2 ns
wrdata step_out.txt v(out)
.endc

.end
