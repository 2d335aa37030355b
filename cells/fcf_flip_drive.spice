* Flip network drivers

.subckt fcf_flip_drive rst swin flip phu phu_b phf phf_b rstn rstp phs phs_b phd phd_b vdd vss

* flip phases, break before make
Xflip_phases flip phu phu_b phf phf_b vdd vss flip_nonoverlap

* steering phases, break before make
Xswin_phases swin phd phd_b phs phs_b vdd vss flip_nonoverlap

* reset drivers
Xrst_inv rst rstp vdd vss flip_inv_drive
Xrst_buf rstp rstn vdd vss flip_inv_drive
.ends fcf_flip_drive

* Non-overlapping phases from one control input
* ph0 is active while in is low, ph1 while in is high. Each NOR waits for the other phase's
* gate line itself, through two small inverters, so a heavier line lengthens the gap.
.subckt flip_nonoverlap in ph0 ph0_b ph1 ph1_b vdd vss
Xinv_in in in_b vdd vss flip_inv
Xnor0 in late1 raw0 vdd vss flip_nor2
Xnor1 in_b late0 raw1 vdd vss flip_nor2
Xdly0a ph0 mid0 vdd vss flip_inv
Xdly0b mid0 late0 vdd vss flip_inv
Xdly1a ph1 mid1 vdd vss flip_inv
Xdly1b mid1 late1 vdd vss flip_inv
Xdrv0b raw0 ph0_b vdd vss flip_inv_drive
Xdrv0 ph0_b ph0 vdd vss flip_inv_drive
Xdrv1b raw1 ph1_b vdd vss flip_inv_drive
Xdrv1 ph1_b ph1 vdd vss flip_inv_drive
.ends flip_nonoverlap

* Small inverter
.subckt flip_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice n for mobility
.ends flip_inv

* Gate driver inverter
.subckt flip_inv_drive a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF of switch gates in 0.2 ns
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n for mobility
.ends flip_inv_drive

* Two-input NOR
.subckt flip_nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ two in series, so doubled
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ two in series, so doubled
.ends flip_nor2
