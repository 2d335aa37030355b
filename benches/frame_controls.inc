* Frame controls repeating every 220 ns

* reset 0-40 ns, window 1 40-90, flattop 90-120, window 2 120-170, settle 170-220
Vrst_drive rst_drive 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 219.8n 0 220n {vdd}) r=0
Vflip_drive flip_drive 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 100n 0 100.2n {vdd} 220n {vdd}) r=0
Vswin_drive swin_drive 0 PWL(0 0 40n 0 40.2n {vdd} 90n {vdd} 90.2n 0 120n 0 120.2n {vdd} 170n {vdd} 170.2n 0 220n 0) r=0
Vstrobe_drive strobe_drive 0 0
Vfast_drive fast_drive 0 0

* signal window inside the flattop and settle, so only window 2 sees it
Vsig_window sig_window 0 PWL(0 0 105n 0 107n 1 193n 1 195n 0 220n 0) r=0
