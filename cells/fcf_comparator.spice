* StrongARM residual comparator
.subckt fcf_comparator inp inn clk dec vdd vss

* Static preamplifier
* The StrongARM gates take about 10 fC at each strobe. Met directly, that
* charge would move inn (0.5 pF) far more than inp (vref on 10 pF) and shift
* the threshold by about 15 mV, so the latch sits behind a resistor-loaded pair.
* Drawn as A B B A in two mirrored two-finger devices with a tied-off dummy at each end.
* Each drain is an outer stripe of its own, so amp_p and amp_n carry the same junction;
* with both outer drains of one four-finger device on amp_n the offset was 3 mV. The
* fingers stay 2 um wide, because the kit's mismatch grows for narrow ones.
Xamp_p_left amp_n inp amp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ 2 um2 a side gives 4 mV sigma for the pair
Xamp_n_left amp_p inn amp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ shares its source with Xamp_p_left
Xamp_n_right amp_p inn amp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ mirror of Xamp_n_left
Xamp_p_right amp_n inp amp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ mirror of Xamp_p_left
Xamp_dummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy
Xamp_dummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy
* Each load is four 25 um segments in series, in one array A B B A B A A B between two
* dummies, which is common-centroid and lays each load out as the mirror of the other
Xload_p_1 vdd load_p_1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 100 kohm in all, 0.5 V drop at 5 uA
Xload_p_2 load_p_1 load_p_2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ segment of Xload_p_1
Xload_p_3 load_p_2 load_p_3 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ segment of Xload_p_1
Xload_p_4 load_p_3 amp_p vss sky130_fd_pr__res_high_po w=0.35 l=25 $ segment of Xload_p_1
Xload_n_1 vdd load_n_1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ matches Xload_p_1
Xload_n_2 load_n_1 load_n_2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ segment of Xload_n_1
Xload_n_3 load_n_2 load_n_3 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ segment of Xload_n_1
Xload_n_4 load_n_3 amp_n vss sky130_fd_pr__res_high_po w=0.35 l=25 $ segment of Xload_n_1
Xload_dummy_left vss vss vss sky130_fd_pr__res_high_po w=0.35 l=25 $ dummy
Xload_dummy_right vss vss vss sky130_fd_pr__res_high_po w=0.35 l=25 $ dummy
Xtail_res_1 amp_tail tail_res vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 40 um in all, 10 uA for a 0.5 V drop in each load
Xtail_res_2 tail_res vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ second half of Xtail_res_1

* StrongARM input pair and tail
Xtail_p tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of 2 um, which keeps the pair's overdrive low, for latch offset gain
Xtail_n tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of Xtail_p about the axis
Xin_p drain_p amp_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2, its offset divided by the preamplifier gain
Xin_n drain_n amp_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xin_p

* cross-coupled latch
Xlatch_np out_p out_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long enough to keep its offset under the pair's gain
Xlatch_nn out_n out_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xlatch_np
Xlatch_pp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerates last, so its offset is divided by the most gain
Xlatch_pn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xlatch_pp

* precharge
Xpre_op out_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets out_p within 1 ns
Xpre_on out_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to Xpre_op
Xpre_dp drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair's drain, so no decision is remembered
Xpre_dn drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to Xpre_dp

* Buffers to the latch
* A NAND input loads out_p or out_n by an amount that depends on the state the
* latch holds, which would make the comparator favour its last decision. Two
* inverters on each side give the same load whatever was decided.
Xsense_pn sense_p out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on out_p
Xsense_pp sense_p out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n for mobility
Xsense_nn sense_n out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to Xsense_pn
Xsense_np sense_n out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to Xsense_pp
Xset_bn set_b sense_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xset_bp set_b sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n for mobility
Xreset_bn reset_b sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xreset_bp reset_b sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n for mobility

* NAND set-reset latch, set when out_p falls
Xset_na q set_b set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, so doubled
Xset_nb set_mid q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, so doubled
Xset_pa q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sets q
Xset_pb q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds q high
Xreset_na q_b reset_b reset_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of Xset_na
Xreset_nb reset_mid q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of Xset_nb
Xreset_pa q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of Xset_pa
Xreset_pb q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of Xset_pb

* output buffer
Xbuf_n1 dec_b q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum
Xbuf_p1 dec_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice n for mobility
Xbuf_n2 dec dec_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and its wire
Xbuf_p2 dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for mobility
.ends fcf_comparator
