# Residual comparator layout

source [file join [file dirname [info script]] lib draw.tcl]

load fcf_comparator
box values 0 0 0 0

# Place a one-finger device centred on cx
proc device {name model size cx y contacts} {
    mos $name $model $size 0 $y $contacts
    lassign [bbox $name] x1 - x2 -
    shift $name [on_grid [expr {$cx - ($x1 + $x2) / 2.0}]]
}

# Outer stripe of a device on the side towards the axis (in) or away from it (out)
proc side {name which} {
    global dev
    set left [expr {[sx $name 0] < 0}]
    lindex $dev($name,sd) [expr {($which eq "in") == $left ? "end" : 0}]
}
proc gate_x {name} { lindex [pad $name 0] 0 }
proc gate_y {name} { lindex [pad $name 0] 1 }

# Via from metal1 to metal3 with an upright metal2 landing, for tight columns
proc drop_upright {x y} {
    cut 1 $x $y
    cut 2 $x $y
    seg metal2 $x [expr {$y - 0.2}] $x [expr {$y + 0.2}] 0.37
}

# ---------------------------------------------------------------- main rows
# The StrongARM is mirrored about x = 0, inp side left. Each column holds an
# nfet below and a pfet above, gate pads facing the channel between them.
set x_left -17.3
set x_right 13.0
set y_vss 35.3
set y_n_top [expr {$y_vss + 3.4}]
set y_n_via [expr {$y_n_top - 0.21}]
set y_n_ring [expr {$y_n_top + 1.2}]
set y_hop [expr {$y_n_ring + 0.5}]
set y_clk [expr {$y_n_ring + 1.2}]
set y_shield_low [expr {$y_n_ring + 1.9}]
set y_out_p [expr {$y_n_ring + 2.6}]
set y_out_n [expr {$y_n_ring + 3.3}]
set y_shield_high [expr {$y_n_ring + 4.0}]
set y_q [expr {$y_n_ring + 4.7}]
set y_q_b [expr {$y_n_ring + 5.4}]
set y_p_ring [expr {$y_n_ring + 6.1}]
set y_p_bottom [expr {$y_p_ring + 1.4}]
set y_p_via [expr {$y_p_bottom + 0.21}]
set y_vdd [expr {$y_p_bottom + 3.3}]

# Loads' vdd trunks, over load columns 2 and 7
set x_vdd 2.075
set bottom {topc 0 botc 1}

# Nfets, diffusion tops aligned; pfets, diffusion bottoms aligned
proc nfet {name w l cx {contacts {topc 1 botc 0}}} {
    global y_n_top
    device $name nfet_01v8 [list $w $l 1] $cx [expr {$y_n_top - $w / 2.0}] $contacts
}
proc pfet {name w l cx} {
    global y_p_bottom
    device $name pfet_01v8 [list $w $l 1] $cx [expr {$y_p_bottom + $w / 2.0}] {topc 0 botc 1}
}

# Columns from the axis outwards, mirrored
set column(tail) 0.6
set column(input) 2.2
set column(latch) 4.2
set column(sense) 6.2
set column(flip) 8.2
set column(nand_a) 10.2
set column(nand_b) 11.5
set column(buffer_1) -13.5
set column(buffer_2) -15.5

foreach {half sign} {p -1 n 1} {
    nfet tail_$half 1 0.15 [expr {$sign * $column(tail)}]
    nfet in_$half 2 0.3 [expr {$sign * $column(input)}] $bottom
    nfet latch_n$half 2 0.3 [expr {$sign * $column(latch)}]
    nfet sense_${half}n 0.42 0.15 [expr {$sign * $column(sense)}]
    pfet pre_o$half 1 0.15 [expr {$sign * $column(tail)}]
    pfet pre_d$half 1 0.15 [expr {$sign * $column(input)}]
    pfet latch_p$half 2 0.3 [expr {$sign * $column(latch)}]
    pfet sense_${half}p 0.84 0.15 [expr {$sign * $column(sense)}]
}
foreach {prefix sign} {set -1 reset 1} {
    nfet ${prefix}_bn 0.42 0.15 [expr {$sign * $column(flip)}]
    nfet ${prefix}_na 0.84 0.15 [expr {$sign * $column(nand_a)}]
    nfet ${prefix}_nb 0.84 0.15 [expr {$sign * $column(nand_b)}]
    pfet ${prefix}_bp 0.84 0.15 [expr {$sign * $column(flip)}]
    pfet ${prefix}_pa 0.84 0.15 [expr {$sign * $column(nand_a)}]
    pfet ${prefix}_pb 0.84 0.15 [expr {$sign * $column(nand_b)}]
}
nfet buf_n1 0.65 0.15 $column(buffer_1)
nfet buf_n2 1 0.15 $column(buffer_2)
pfet buf_p1 1.3 0.15 $column(buffer_1)
pfet buf_p2 2 0.15 $column(buffer_2)

tap_ring p $x_left $y_vss $x_right $y_n_ring {l r b}
tap_ring n $x_left $y_p_ring $x_right $y_vdd {l r t}

# Sources to the rails
proc to_vss {name which} {
    global dev y_vss
    set x [side $name $which]
    seg metal1 $x $dev($name,lo) $x $y_vss 0.23
}
proc to_vdd {name which} {
    global dev y_vdd
    set x [side $name $which]
    seg metal1 $x $dev($name,hi) $x $y_vdd 0.23
}
foreach name {tail_p tail_n sense_pn sense_nn set_bn reset_bn buf_n1 buf_n2} { to_vss $name in }
foreach name {set_nb reset_nb} { to_vss $name out }
foreach name {pre_op pre_on pre_dp pre_dn latch_pp latch_pn sense_pp sense_np set_bp reset_bp buf_p1 buf_p2} {
    to_vdd $name in
}
foreach name {set_pa set_pb reset_pa reset_pb} { to_vdd $name out }

# Join stripes on metal2 at one height
proc link {y xs} {
    foreach x $xs { cut 1 $x $y }
    seg metal2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.26
}

# Column of an nfet and a pfet with one gate: pads joined across the channel,
# drains joined on metal2 beside the gate line, returns the drain line's x
proc column {n p} {
    global y_n_via y_p_via
    set x [gate_x $n]
    seg metal1 $x [gate_y $n] $x [gate_y $p] 0.23
    set sign [expr {$x < 0 ? -1 : 1}]
    set x_drain [expr {$x + $sign * 0.75}]
    set x_n [side $n out]
    set x_p [side $p out]
    cut 1 $x_n $y_n_via
    cut 1 $x_p $y_p_via
    seg metal2 $x_n $y_n_via $x_drain $y_n_via 0.26
    seg metal2 $x_drain $y_n_via $x_drain $y_p_via 0.26
    seg metal2 $x_p $y_p_via $x_drain $y_p_via 0.26
    return $x_drain
}

# Gate line to a metal3 track through a short metal1 stub
proc gate_drop {name y x_via} {
    set x [gate_x $name]
    seg metal1 $x $y $x_via $y 0.23
    drop_upright $x_via $y
}

# Metal1 hop from a drain line to the next gate line
proc hop {x_drain name} {
    global y_hop
    cut 1 $x_drain $y_hop
    seg metal1 $x_drain $y_hop [gate_x $name] $y_hop 0.23
}

# Strobe to the tail and precharge gates, joined on the axis
seg metal1 [gate_x tail_p] [gate_y tail_p] [gate_x tail_n] [gate_y tail_n] 0.23
seg metal1 [gate_x pre_dp] [gate_y pre_dp] [gate_x pre_dn] [gate_y pre_dn] 0.23
seg metal1 0 [gate_y tail_p] 0 [gate_y pre_dp] 0.23
drop_upright 0 $y_clk
seg metal3 0 $y_clk [expr {$x_right + 0.6}] $y_clk 0.4

# StrongARM tail
link [expr {$y_n_top - 0.5}] [list [side in_p in] [side tail_p out] [side tail_n out] [side in_n in]]

# Pair drains to the latch sources and their precharge
set y_drain [expr {$y_n_top - 1.5}]
foreach half {p n} {
    set x_in [side in_$half out]
    set x_pre [side pre_d$half out]
    link $y_drain [list $x_in [side latch_n$half in]]
    cut 1 $x_pre $y_p_via
    rect metal2 [expr {min($x_in, $x_pre) - 0.13}] $y_drain [expr {max($x_in, $x_pre) + 0.13}] $y_p_via
}

# Latch outputs: each on its own track from its sense gate to the far latch gate
foreach {half other sign} {p n -1 n p 1} {
    set y [set y_out_$half]
    set x_drain [column latch_n$half latch_p$half]
    cut 2 $x_drain $y
    set x_pre [side pre_o$half out]
    cut 1 $x_pre $y_p_via
    seg metal2 $x_pre $y_p_via $x_pre $y_out_p 0.26
    cut 2 $x_pre $y
    set x_sense [expr {$sign * ($column(sense) - 0.6)}]
    set x_latch [expr {-$sign * ($column(latch) - 0.6)}]
    gate_drop sense_${half}n $y $x_sense
    gate_drop latch_n$other $y $x_latch
    seg metal3 $x_sense $y $x_latch $y 0.4
}

# The latch outputs run between two supply tracks, so that each sees the other
# and a shield, never clk or q. The shields are tied to the loads' vdd trunks.
set x_shield [expr {$column(sense) + 0.2}]
foreach y [list $y_shield_low $y_shield_high] {
    seg metal3 -$x_shield $y $x_shield $y 0.4
    foreach x [list -$x_vdd $x_vdd] { cut 3 $x $y }
}

# Sense and set/reset inverters, each hopping to the next gate
foreach {half prefix} {p set n reset} {
    hop [column sense_${half}n sense_${half}p] ${prefix}_bn
    hop [column ${prefix}_bn ${prefix}_bp] ${prefix}_na
}

# NAND halves: the first gate takes set_b or reset_b, the second the other half's output
foreach {prefix sign} {set -1 reset 1} {
    foreach pair {{na pa} {nb pb}} {
        lassign $pair n p
        set x [gate_x ${prefix}_$n]
        seg metal1 $x [gate_y ${prefix}_$n] $x [gate_y ${prefix}_$p] 0.23
    }
    set x_out [side ${prefix}_na in]
    cut 1 $x_out $y_n_via
    cut 1 $x_out $y_p_via
    seg metal2 $x_out $y_n_via $x_out $y_p_via 0.26
    link $y_p_via [list $x_out [side ${prefix}_pb in]]
    link [expr {$y_n_top - 0.6}] [list [side ${prefix}_na out] [side ${prefix}_nb in]]
}

# q and q_b across the channel
set x_q [expr {$column(buffer_1) + 0.6}]
set x_q_b [expr {-$column(nand_b) - 0.6}]
cut 2 [side set_na in] $y_q
gate_drop reset_nb $y_q [expr {$column(nand_b) + 0.6}]
gate_drop buf_n1 $y_q $x_q
seg metal3 $x_q $y_q [expr {$column(nand_b) + 0.6}] $y_q 0.4
cut 2 [side reset_na in] $y_q_b
gate_drop set_nb $y_q_b $x_q_b
seg metal3 $x_q_b $y_q_b [side reset_na in] $y_q_b 0.4

# Output buffer, dec out to the left edge
hop [column buf_n1 buf_p1] buf_n2
set x_dec [column buf_n2 buf_p2]
cut 2 $x_dec $y_clk
seg metal3 [expr {$x_left - 0.6}] $y_clk $x_dec $y_clk 0.4

# Pair gates from below, the via clear of the stripes and on the preamplifier's trunks
set t_amp 2.905
set y_in_gate [expr {[gate_y in_p] - 0.4}]
foreach {half sign} {p -1 n 1} {
    set x [gate_x in_$half]
    rect metal1 [expr {$x - 0.145}] [expr {$y_in_gate - 0.16}] [expr {$x + 0.145}] [gate_y in_$half]
    seg metal1 $x $y_in_gate [expr {$sign * $t_amp}] $y_in_gate 0.23
    drop [expr {$sign * $t_amp}] $y_in_gate
}

# ---------------------------------------------------------------- preamplifier
# The load array sits under the pair, centred on the axis. Its runs A B B A B A A B
# are common-centroid and map A onto B about the axis, so each wire of one load
# mirrors the other's. The tail resistor sits on the inp side, because inp is held
# on 10 pF and inn only on 0.5 pF.
set ring_bottom [list -7.3 0.4 5.9 $y_vss]
tap_ring p {*}$ring_bottom {l r b t}
set t_input 4.6
set y_cross_a 28.75
set y_cross_b 29.35
set y_heads 29.95
set y_tie 31.0
set y_amp_tail 31.6
set y_pair 32.1
set y_amp_p 32.35
set y_amp_n 32.85

# Via stack from metal2 to metal4 with an upright metal3 landing
proc lift_upright {x y} {
    cut 2 $x $y
    cut 3 $x $y
    seg metal3 $x [expr {$y - 0.2}] $x [expr {$y + 0.2}] 0.4
}

# Load array, 25 um segments, a dummy at each end
set shapes [generate sky130_fd_pr__res_high_po_0p35 loads l 25 nx 10 guard 0]
lassign [dict get $shapes bbox] bx1 by1 bx2 by2
set ox [expr {-($bx1 + $bx2) / 2.0}]
set oy [expr {1.3 - $by1}]
set y_array_top [expr {$oy + $by2}]
place_origin loads $shapes $ox $oy
set load_x {}
foreach r [lsort -real -index 0 [dict get $shapes xpolycontact]] {
    lassign $r hx1 hy1 hx2 hy2
    if {$hy1 > 0} {
        lappend load_x [expr {$ox + ($hx1 + $hx2) / 2.0}]
    } else {
        set y_bottom [expr {$oy + ($hy1 + $hy2) / 2.0}]
    }
}
proc load_x {k} { global load_x; lindex $load_x $k }

# A: vdd at 7, 7-6 below, 6-4 above, 4-1 below, amp_p at 1. B mirrors it from 2 to 8.
foreach {a b} {6 7 2 3} { seg metal1 [load_x $a] $y_bottom [load_x $b] $y_bottom 0.23 }
link $y_bottom [list [load_x 1] [load_x 4]]
link $y_bottom [list [load_x 5] [load_x 8]]
link $y_cross_a [list [load_x 4] [load_x 6]]
link $y_cross_b [list [load_x 3] [load_x 5]]
foreach {k sign} {1 -1 8 1} {
    cut 1 [load_x $k] $y_heads
    cut 2 [load_x $k] $y_heads
    trunk [expr {$sign * $t_amp}] $y_heads $y_in_gate
}
if {abs([load_x 8] - $t_amp) > 0.001 || abs([load_x 7] - $x_vdd) > 0.001} {
    error "load array off its trunks"
}

# vdd of the loads on metal4 up to the pfet rail
foreach k {2 7} {
    set x [load_x $k]
    cut 1 $x $y_heads
    lift_upright $x $y_heads
    seg metal4 $x $y_heads $x $y_vdd 0.4
    lift $x $y_vdd
    cut 1 $x $y_vdd
}

# Tail resistor as two segments in series, amp_tail at the inner one
set shapes [generate sky130_fd_pr__res_high_po_0p35 tail_res l 20 nx 2 guard 0]
lassign [dict get $shapes bbox] bx1 by1 bx2 by2
set heads [lsort -real -index 0 [dict get $shapes xpolycontact]]
lassign [lindex $heads end] hx1 - hx2
set x_tail -5.4
set ox [expr {$x_tail - ($hx1 + $hx2) / 2.0}]
set oy [expr {$y_array_top - $by2}]
place_origin tail_res $shapes $ox $oy
set tail_x {}
foreach r $heads {
    lassign $r hx1 hy1 hx2 hy2
    if {$hy1 > 0} {
        lappend tail_x [expr {$ox + ($hx1 + $hx2) / 2.0}]
    } else {
        set y_tail_bottom [expr {$oy + ($hy1 + $hy2) / 2.0}]
    }
}
lassign $tail_x x_outer x_inner
seg metal1 $x_outer $y_tail_bottom $x_inner $y_tail_bottom 0.23
seg metal1 $x_outer $y_heads [lindex $ring_bottom 0] $y_heads 0.23
cut 1 $x_inner $y_heads
seg metal2 $x_inner $y_heads $x_inner $y_amp_tail 0.26

# Input pair as A B B A in two mirrored two-finger devices, dummies apart.
# Each drain is an outer stripe of its own, so amp_p and amp_n carry the same junction.
set x [mos amp_dummy_left nfet_01v8 {2 0.5 1} -3.85 $y_pair]
set x [mos amp_left nfet_01v8 {4 0.5 2} [expr {$x + 0.6}] $y_pair]
set x [mos amp_right nfet_01v8 {4 0.5 2} [expr {$x + 0.6}] $y_pair]
mos amp_dummy_right nfet_01v8 {2 0.5 1} [expr {$x + 0.6}] $y_pair
foreach name {amp_dummy_left amp_dummy_right} { tie_dummy $name $y_tie }
seg metal2 [sx amp_dummy_left 0] $y_tie [lindex $ring_bottom 2] $y_tie 0.26
cut 1 [lindex $ring_bottom 2] $y_tie

# Load dummies: the lower heads to the ring, the upper ones to the pair's tie line,
# wide enough to take in the tie via of the dummy fet beside them
foreach {k name stripe} {0 amp_dummy_left 0 9 amp_dummy_right 1} {
    set x [load_x $k]
    set x_stripe [sx $name $stripe]
    seg metal1 $x $y_bottom $x [lindex $ring_bottom 1] 0.23
    cut 1 $x $y_heads
    rect metal2 [expr {min($x, $x_stripe) - 0.13}] [expr {$y_heads - 0.16}] \
        [expr {max($x, $x_stripe) + 0.13}] $y_tie
}

# Stripes: amp_n outside, amp_tail in the middle of each device, amp_p inside
foreach name {amp_left amp_right} { cut 1 [side $name in] $y_amp_p }
seg metal2 -$t_amp $y_amp_p [side amp_right in] $y_amp_p 0.26
cut 2 -$t_amp $y_amp_p
foreach name {amp_left amp_right} { cut 1 [side $name out] $y_amp_n }
seg metal2 [side amp_left out] $y_amp_n $t_amp $y_amp_n 0.26
cut 2 $t_amp $y_amp_n
link $y_amp_tail [list $x_inner [sx amp_left 1] [sx amp_right 1]]

# Gates: inp on the outer fingers, inn on the inner ones, out to the bottom edge on the two sides
set y_pad [lindex [pad amp_left 0] 1]
set y_inp [expr {$y_pad + 0.65}]
set y_inn [expr {$y_pad + 1.25}]
set x_inp_left [lindex [pad amp_left 0] 0]
set x_inp_right [lindex [pad amp_right 1] 0]
foreach x [list $x_inp_left $x_inp_right] { riser $x $y_pad $y_inp }
seg metal2 -$t_input $y_inp $x_inp_right $y_inp 0.26
cut 2 -$t_input $y_inp
seg metal1 [lindex [pad amp_left 1] 0] $y_pad [lindex [pad amp_right 0] 0] $y_pad 0.23
riser 0 $y_pad $y_inn
seg metal2 0 $y_inn $t_input $y_inn 0.26
cut 2 $t_input $y_inn
trunk -$t_input 0 $y_inp
trunk $t_input 0 $y_inn

# ---------------------------------------------------------------- ports
pins_at [list \
    inp metal3 -$t_input 0.2 \
    inn metal3 $t_input 0.2 \
    clk metal3 [expr {$x_right + 0.4}] $y_clk \
    dec metal3 [expr {$x_left - 0.4}] $y_clk \
    vdd metal1 6.0 $y_vdd \
    vss metal1 8.0 $y_vss]

# ---------------------------------------------------------------- output
finish fcf_comparator
