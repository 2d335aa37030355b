* Folded-cascode Miller OTA
.subckt fcf_ota inp inn out ib vdd vss

* bias network
* Every pfet mirror uses 3 um fingers at L = 1 and every nfet mirror 2 um fingers at L = 1, so that the ratios hold across corners.
Xreference ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ two fingers take the 10 uA from ib
Xtail_feed vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger, 5 uA
Xcascode_feed vbn_cascode ib vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger, 5 uA
Xtail_unit vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger, 5 uA
Xcascode_sink vbp_cascode vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger, 5 uA
Xcascode_p_bias vbp_cascode vbp_cascode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leaves about 0.3 V across the fold sources
Xcascode_n_bias vbn_cascode vbn_cascode vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leaves about 0.3 V across the mirror

* input pair
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 16 fingers, 80 uA
* Drawn as A B B A in 5 um fingers, one instance a finger, with a tied-off dummy at each end
Xinput_p_left fold_p inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29 $ gm/Id near 14 sets the bandwidth with a slew above 100 V/us
Xinput_n_left fold_n inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 $ shares its drain with Xinput_n_right
Xinput_n_right fold_n inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 $ matches Xinput_n_left
Xinput_p_right fold_p inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29 $ matches Xinput_p_left
Xinput_dummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummy
Xinput_dummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummy

* folded cascode
* The fold sources carry 100 uA against the 80 uA tail, so a fully steered pair never starves a cascode.
* Drawn as one array of 3 um fingers in runs A A B B B B A A, one instance a run
Xsource_p_1 fold_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.305 pd=6.58 ps=9.87 $ 20 fingers in all, 100 uA
Xsource_p_2 fold_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ run of Xsource_p_1
Xsource_p_3 fold_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ run of Xsource_p_1
Xsource_p_4 fold_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ run of Xsource_p_1
Xsource_p_5 fold_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ run of Xsource_p_1
Xsource_p_6 fold_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.305 pd=6.58 ps=9.87 $ run of Xsource_p_1
Xsource_n_1 fold_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ matches the fold_p runs
Xsource_n_2 fold_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ run of Xsource_n_1
Xsource_n_3 fold_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ run of Xsource_n_1
Xsource_n_4 fold_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ run of Xsource_n_1
Xsource_n_5 fold_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ run of Xsource_n_1
Xcascode_p_first first vbp_cascode fold_p vdd sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ wide and short for a low Vsg, which keeps vbp_cascode above 0.2 V at ss
Xcascode_p_mirror mirror vbp_cascode fold_n vdd sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ matches Xcascode_p_first
Xcascode_n_first first vbn_cascode first_source vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ L = 0.5 for output resistance
Xcascode_n_mirror mirror vbn_cascode mirror_source vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches Xcascode_n_first

* folding mirror
* Drawn as A B B A in 6 um fingers, one instance a finger, with a tied-off dummy at each end
Xmirror_first_left first_source mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=0.87 pd=12.58 ps=6.29 $ long for matching, Vdsat near 0.17 V
Xmirror_diode_left mirror_source mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ shares its drain with Xmirror_diode_right
Xmirror_diode_right mirror_source mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ matches Xmirror_diode_left
Xmirror_first_right first_source mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=0.87 pd=12.58 ps=6.29 $ matches Xmirror_first_left
Xmirror_dummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy
Xmirror_dummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy

* output stage
Xdriver out first vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ Vdsat near 0.1 V holds the gain down to a 0.22 V output
Xload out ib vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=1 nf=48 ad=20.88 as=21.75 pd=157.9 ps=164.5 $ 48 fingers, 240 uA, enough to follow the Miller slew upwards

* Miller compensation
Xzero first miller vss sky130_fd_pr__res_high_po w=1.41 l=5 $ 1.4 kohm puts the zero near the second pole
Xmiller miller out sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.73 pF, bottom plate on the output

.ends
