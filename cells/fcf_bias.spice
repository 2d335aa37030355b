* Bias current mirrors
.subckt fcf_bias ibias ib_ota ib_sink vdd vss

* nfet mirror from the bench current
* Drawn in 4 um units as dummy O P R K R P O dummy, one instance a unit, centred on the cascode feed
Xreference_left ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large and strongly inverted, so the copies match within about 0.4%
Xreference_right ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second half of the reference
Xota_copy_left ib_ota ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two halves, 10 uA out of the OTA
Xota_copy_right ib_ota ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xota_copy_left
Xpfet_feed_left mirror_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two halves, 10 uA into the pfet mirror
Xpfet_feed_right mirror_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xpfet_feed_left
Xcascode_feed cascode_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 5 uA is enough for a bias node
Xdummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy
Xdummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy

* cascode gate bias
Xcascode_bias cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the input mirror device sits about 0.25 V from its source, near the output's drain voltage at the slow corners

* pfet mirror with a cascoded input
* The sink's replica holds ib_sink only 0.22 V below vdd at the slow corners, too little for two
* pfets in saturation, so the output device drives the pin alone. The input cascode holds the input
* device's drain near that level, and the copy stays within 3% of 10 uA at every corner.
* The mirror is one array of 10 um fingers in runs of pairs A B B A A B B A A B, one instance a run.
Xmirror_in_1 reference_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 nf=2 ad=2.9 as=4.35 pd=20.58 ps=30.87 $ large area at about 0.1 V overdrive, for matching within the headroom
Xmirror_out_1 ib_sink mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=3 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 100 um in all, as Xmirror_in
Xmirror_in_2 reference_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=3 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ run of Xmirror_in_1
Xmirror_out_2 ib_sink mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=3 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ run of Xmirror_out_1
Xmirror_in_3 reference_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=3 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ run of Xmirror_in_1
Xmirror_out_3 ib_sink mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 nf=2 ad=2.9 as=4.35 pd=20.58 ps=30.87 $ run of Xmirror_out_1
Xmirror_dummy_left vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy
Xmirror_dummy_right vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy

* Input cascode in 5 um fingers, in two halves round a centre dummy
Xcascode_in_left mirror_gate cascode_gate reference_drain vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide for a low saturation voltage, 80 um in all
Xcascode_dummy_centre vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ dummy, keeps the halves' surroundings alike
Xcascode_in_right mirror_gate cascode_gate reference_drain vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches Xcascode_in_left
Xcascode_dummy_left vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummy
Xcascode_dummy_right vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummy
.ends
