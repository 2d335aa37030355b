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
Xinput_p fold_p inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/Id near 14 sets the bandwidth with a slew above 100 V/us
Xinput_n fold_n inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches Xinput_p

* folded cascode
* The fold sources carry 100 uA against the 80 uA tail, so a fully steered pair never starves a cascode.
Xsource_p fold_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38 $ 20 fingers, 100 uA
Xsource_n fold_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38 $ matches Xsource_p
Xcascode_p_first first vbp_cascode fold_p vdd sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ wide and short for a low Vsg, which keeps vbp_cascode above 0.2 V at ss
Xcascode_p_mirror mirror vbp_cascode fold_n vdd sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ matches Xcascode_p_first
Xcascode_n_first first vbn_cascode first_source vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ L = 0.5 for output resistance
Xcascode_n_mirror mirror vbn_cascode mirror_source vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches Xcascode_n_first
Xmirror_first first_source mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ long for matching, Vdsat near 0.17 V
Xmirror_diode mirror_source mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches Xmirror_first

* output stage
Xdriver out first vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ Vdsat near 0.1 V holds the gain down to a 0.22 V output
Xload out ib vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=1 nf=48 ad=20.88 as=21.75 pd=157.9 ps=164.5 $ 48 fingers, 240 uA, enough to follow the Miller slew upwards

* Miller compensation
Xzero first miller vss sky130_fd_pr__res_high_po w=1.41 l=5 $ 1.4 kohm puts the zero near the second pole
Xmiller miller out sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.73 pF, bottom plate on the output

.ends
