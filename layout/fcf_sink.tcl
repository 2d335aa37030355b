# Bias current sink layout

# Resistor segment lengths and pitches (um)
# A fine unit (264 um) and a filter unit (268 um) are each drawn as four segments in series.
set coarse_length 41.3
set fine_segment 66
set filter_segment 67
set fine_pitch 1.17
set filter_pitch 0.83

# Coarse array from left to right, a dummy at each end
set coarse_order {dummy c0 replica c1 c3 c0 c2 replica c0 c3 c1 replica c0 dummy}

# Cascode widths (um) of each slice, one finger a device, L = 1
array set cascode {
    replica {10} c3 {15 15 15 15} c2 {15 15} c1 {15} c0 {7.5}
    f3 {4.8} f2 {2.4} f1 {1.2} f0 {0.6}
}

# Steering and dump switch sizes: total width, length, fingers (um)
array set switch {
    c3 {16 0.3 2} c2 {8 0.3 1} c1 {4 0.3 1} c0 {2 0.3 1}
    f3 {1.28 0.3 1} f2 {0.64 0.3 1} f1 {0.42 0.3 1} f0 {0.42 0.3 1}
}
set replica_switch {2.67 0.3 1}
set invert_n {0.42 0.15 1}
set invert_p {0.84 0.15 1}
set bypass_n {1 0.15 1}
set bypass_p {2 0.15 1}
set filter_cap {240 5 12}

# Drawing procedures
source [file join [file dirname [info script]] lib draw.tcl]

load fcf_sink
box values 0 0 0 0

# Place a transistor whose contacts start (edge bottom) or end (edge top) at y
proc mos_edge {name model size x y edge contacts} {
    lassign $size w l nf
    set half [expr {($w / double($nf) - 0.12) / 2.0}]
    set yc [expr {$edge eq "top" ? $y - $half : $y + $half}]
    set right [mos $name $model $size $x $yc $contacts]
    return $right
}

# Straight tap line with metal1 on top, horizontal or vertical
proc tap_line {type x1 y1 x2 y2} {
    set h 0.085
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cont [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diff [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    if {$y1 == $y2} {
        set inner [list [expr {$x1 + 0.395}] [expr {$y1 - $h}] [expr {$x2 - 0.395}] [expr {$y1 + $h}]]
    } else {
        set inner [list [expr {$x1 - $h}] [expr {$y1 + 0.395}] [expr {$x1 + $h}] [expr {$y2 - 0.395}]]
    }
    rect $cont {*}$inner
    seg locali $x1 $y1 $x2 $y2 0.17
    rect viali {*}$inner
    seg metal1 $x1 $y1 $x2 $y2 0.23
}

# Place a resistor segment centred on x with its lower head centred on y, and record its heads
proc segment {name device l x y} {
    global res
    set shapes [generate $device $name l $l guard 0]
    set heads [lsort -real -index 1 [dict get $shapes xpolycontact]]
    lassign [lindex $heads 0] - b1 - b2
    lassign [lindex $heads 1] - t1 - t2
    set oy [on_grid [expr {$y - ($b1 + $b2) / 2.0}]]
    place_origin $name $shapes $x $oy
    set res($name,x) $x
    set res($name,bottom) [expr {$oy + ($b1 + $b2) / 2.0}]
    set res($name,top) [expr {$oy + ($t1 + $t2) / 2.0}]
}

# Via on a gate pad, moved 0.25 um away from the device so its landing clears the stripes
proc pad_via {name k dir} {
    lassign [pad $name $k] x y
    set y_via [expr {$y + 0.25 * $dir}]
    seg metal1 $x $y $x $y_via 0.23
    cut 1 $x $y_via
    return [list $x $y_via]
}

# Wire an inverter: source stripes to the rails, output stripes joined, gates joined
# Returns the x of its input (source stripe) and of its output stripe.
proc inverter {n p} {
    global dev y_vss y_vdd y_stub
    set x_s0 [sx $n 0]
    set x_s1 [sx $n 1]
    seg metal1 $x_s0 $dev($n,hi) $x_s0 $y_vss 0.23
    seg metal1 $x_s0 $dev($p,lo) $x_s0 $y_vdd 0.23
    cut 1 $x_s1 [sy $n 0.5]
    cut 1 $x_s1 [sy $p 0.5]
    gate_join $n $p $y_stub
    return [list $x_s0 $x_s1]
}

# Join the facing gate pads of an inverter in the gap, with a via over the source stripe's line
# One solid block of metal1 from pad to pad avoids notches between the pads and the via landing.
proc gate_join {n p y_via} {
    lassign [pad $n 0] xg yn
    lassign [pad $p 0] - yp
    set x_s0 [sx $n 0]
    rect metal1 [expr {$x_s0 - 0.13}] $yp [expr {$xg + 0.115}] $yn
    cut 1 $x_s0 $y_via
}

# Join two heads on metal1
proc head_bar {a b side} {
    global res
    set y $res($a,$side)
    rect metal1 $res($a,x) [expr {$y - 0.3}] $res($b,x) [expr {$y + 0.3}]
}

# Routing tracks on metal2, collected by net and drawn at the end
proc track_y {k} {
    global y_track0
    expr {$y_track0 + (13 - $k) * 0.75}
}
proc top_track_y {k} {
    global y_top_track0
    expr {$y_top_track0 + $k * 0.75}
}
proc join_track {kind k net x} {
    global tracks
    lappend tracks($kind,$k,$net) $x
}

# Metal1 from a head to its track, ending in a via
proc head_to_track {name side k net} {
    global res
    set x $res($name,x)
    if {$side eq "bottom"} {
        set y [track_y $k]
        join_track bottom $k $net $x
    } else {
        set y [top_track_y $k]
        join_track top $k $net $x
    }
    seg metal1 $x $res($name,$side) $x $y 0.23
    cut 1 $x $y
}

# Metal3 from a stacked via at (x, y) up to a bottom track
proc riser_to_track {x y k net} {
    drop $x $y
    set yt [track_y $k]
    seg metal3 $x $y $x $yt 0.4
    cut 2 $x $yt
    join_track bottom $k $net $x
}

# ---------------------------------------------------------------- heights
# Logic rows: vdd rail, pfets, the gap with the gate joins, nfets, vss rail
set y_vdd 1.0
set y_p_pad [expr {$y_vdd + 0.8}]
set y_p_hi [expr {$y_p_pad + 2.26}]
set y_stub [expr {$y_p_hi + 0.77}]
set y_n_lo [expr {$y_p_hi + 1.5}]
set y_n_pad [expr {$y_n_lo + 1.215}]
set y_vss [expr {$y_n_pad + 0.85}]

# Gate lines to the switches, switch row, isig and vdd lines above it
set y_inverted [expr {$y_vss + 0.8}]
set y_local [expr {$y_inverted + 0.8}]
set y_switch_hi [expr {$y_local + 1.0 + 8.22}]
set y_vdd_line [expr {$y_switch_hi + 0.8}]
set y_isig [expr {$y_vdd_line + 0.8}]
set y_drain [expr {$y_isig + 0.62}]

# Cascode row, top aligned, its gate line, then the routing channel and the arrays
set y_cascode_hi [expr {$y_drain + 0.6 + 14.88}]
set y_gate [expr {$y_cascode_hi + 0.335}]
set y_track0 [expr {$y_gate + 1.0}]
set y_head [expr {[track_y 0] + 1.5}]

# Track numbers: 0 is nearest the arrays
array set source_track {c3 4 replica 5 c0 6 c1 7 c2 8 f0 9 f1 10 f2 11 f3 12}
set link_track(f0) 1
set link_track(f1) 2
set link_track(f2) 3

# ---------------------------------------------------------------- columns
set x_gate_trunk 0.6
set x_ib 1.4
set x_filter0 $x_ib
set x_coarse_tie 15.3
set x_coarse0 16.5
set x_fine0 33.6

# Slices from left to right
set slice_order {fast replica c3 c2 c1 c0 f3 f2 f1 f0}
array set slice_width {fast 4.4 replica 4.2 c3 9.8 c2 5.5 c1 4.2 c0 4.2 f3 4.2 f2 4.2 f1 4.2 f0 4.2}
set x 2.2
foreach name $slice_order {
    set xs($name) $x
    set x [expr {$x + $slice_width($name)}]
}
set x_slices_end $x
set x_vdd_tie [expr {$x_slices_end + 0.4}]
set x_end_tap [expr {$x_slices_end + 1.1}]
set x_cap [expr {$x_slices_end + 2.0}]

# ---------------------------------------------------------------- filter resistor
# Sixteen segments in one serpentine, ib_sink at the left foot, cascode_gate at the right foot
for {set k 0} {$k < 16} {incr k} {
    segment filter_$k sky130_fd_pr__res_high_po_0p35 $filter_segment \
        [expr {$x_filter0 + $k * $filter_pitch}] $y_head
}
for {set k 0} {$k < 16} {incr k 2} {
    head_bar filter_$k filter_[expr {$k + 1}] top
}
for {set k 1} {$k < 15} {incr k 2} {
    head_bar filter_$k filter_[expr {$k + 1}] bottom
}
drop $x_ib $res(filter_0,bottom)
head_to_track filter_15 bottom 13 cascode_gate
join_track bottom 13 cascode_gate $x_gate_trunk
cut 2 $x_gate_trunk [track_y 13]

# ---------------------------------------------------------------- coarse array
set i 0
foreach unit $coarse_order {
    segment coarse_$i sky130_fd_pr__res_high_po_0p69 $coarse_length \
        [expr {$x_coarse0 + $i * $fine_pitch}] $y_head
    incr i
}
set y_top_track0 [expr {$res(coarse_0,top) + 1.2}]

# Strap each coarse head to its track
# The units of a bit alternate between the top tracks (0 c0, 1 replica, 2 c1, 3 vsss) and the bottom ones.
foreach {i side k net} {
    0 bottom 0 vsss   0 top 3 vsss
    13 bottom 0 vsss  13 top 3 vsss
    1 bottom 6 c0_source   1 top 0 c0_1   5 top 0 c0_1
    5 bottom 1 c0_2        8 bottom 1 c0_2
    8 top 0 c0_3           12 top 0 c0_3  12 bottom 0 vsss
    3 bottom 7 c1_source   3 top 2 c1_1   10 top 2 c1_1  10 bottom 0 vsss
    2 bottom 5 replica_source  2 top 1 replica_1  7 top 1 replica_1
    7 bottom 2 replica_2   11 bottom 2 replica_2  11 top 3 vsss
    4 bottom 4 c3_source   9 bottom 4 c3_source   4 top 3 vsss  9 top 3 vsss
    6 bottom 8 c2_source   6 top 3 vsss
} {
    head_to_track coarse_$i $side $k $net
}

# Bring the top vsss track down beside the array
join_track top 3 vsss $x_coarse_tie
join_track bottom 0 vsss $x_coarse_tie
cut 1 $x_coarse_tie [top_track_y 3]
seg metal1 $x_coarse_tie [top_track_y 3] $x_coarse_tie [track_y 0] 0.23
cut 1 $x_coarse_tie [track_y 0]

# ---------------------------------------------------------------- fine array
# Place seventeen units of four segments
# Position p holds the bit given by the trailing zeros of p, so every bit is centred on position 8.
proc fine_bit {p} {
    set b 0
    while {$p % 2 == 0} { set p [expr {$p / 2}]; incr b }
    return f$b
}
for {set c 0} {$c < 68} {incr c} {
    segment fine_$c sky130_fd_pr__res_high_po_0p69 $fine_segment \
        [expr {$x_fine0 + $c * $fine_pitch}] $y_head
}

# Tie every head of the dummy units to vsss round the outer side
foreach {p x_tie} [list 0 [expr {$x_fine0 - 0.9}] 16 [expr {$x_fine0 + 67 * $fine_pitch + 0.9}]] {
    set first fine_[expr {$p * 4}]
    set last fine_[expr {$p * 4 + 3}]
    foreach side {top bottom} {
        set y $res($first,$side)
        rect metal1 [expr {min($x_tie, $res($first,x))}] [expr {$y - 0.3}] \
            [expr {max($x_tie, $res($last,x))}] [expr {$y + 0.3}]
    }
    seg metal1 $x_tie $res($first,bottom) $x_tie $res($first,top) 0.23
    head_to_track $first bottom 0 vsss
}

# Chain the units of each bit through the link tracks
foreach b {f0 f1 f2 f3} {
    set count($b) 0
    set total($b) 0
}
for {set p 1} {$p <= 15} {incr p} { incr total([fine_bit $p]) }
for {set p 1} {$p <= 15} {incr p} {
    set b [fine_bit $p]
    set s0 fine_[expr {$p * 4}]
    set s1 fine_[expr {$p * 4 + 1}]
    set s2 fine_[expr {$p * 4 + 2}]
    set s3 fine_[expr {$p * 4 + 3}]
    head_bar $s0 $s1 top
    head_bar $s2 $s3 top
    head_bar $s1 $s2 bottom
    set n $count($b)
    if {$n == 0} {
        head_to_track $s0 bottom $source_track($b) ${b}_source
    } else {
        head_to_track $s0 bottom $link_track($b) ${b}_$n
    }
    incr n
    set count($b) $n
    if {$n == $total($b)} {
        head_to_track $s3 bottom 0 vsss
    } else {
        head_to_track $s3 bottom $link_track($b) ${b}_$n
    }
}

# ---------------------------------------------------------------- cascode row
# Place the cascodes with their gates on top
# Sources rise on metal3 to their tracks, and drains leave at the bottom.
foreach name {replica c3 c2 c1 c0 f3 f2 f1 f0} {
    set x [expr {$xs($name) + 1.0}]
    set k 0
    foreach w $cascode($name) {
        mos_edge ${name}_cascode$k nfet_01v8 [list $w 1 1] $x $y_cascode_hi top {topc 1 botc 0}
        set x [expr {[lindex [bbox ${name}_cascode$k] 2] + 0.6}]
        incr k
    }
    set devices $k
    set first ${name}_cascode0
    set last ${name}_cascode[expr {$devices - 1}]
    set y_source [expr {$y_cascode_hi - 0.3}]
    set y_drain_strap [expr {$dev($first,lo) + 0.4}]
    if {$devices > 1} {
        for {set k 0} {$k < $devices} {incr k} {
            cut 1 [sx ${name}_cascode$k 0] $y_source
            cut 1 [sx ${name}_cascode$k 1] $y_drain_strap
        }
        seg metal2 [sx $first 0] $y_source [sx $last 0] $y_source
        seg metal2 [sx $first 1] $y_drain_strap [sx $last 1] $y_drain_strap
    }
    riser_to_track [sx $first 0] $y_source $source_track($name) ${name}_source
    if {$name ne "replica"} {
        for {set k 0} {$k < $devices} {incr k} {
            lassign [pad ${name}_cascode$k 0] px py
            cut 1 $px $y_gate
        }
    }
    set x_cascode_drain($name) [sx $first 1]
    set y_cascode_lo($name) $dev($first,lo)
}

# ---------------------------------------------------------------- filter capacitor
# Top aligned with the cascodes, so its gate pads sit on the gate line
mos_edge filter_cap nfet_01v8 $filter_cap $x_cap $y_cascode_hi top {topc 1 botc 0}
set x_vsss [expr {[lindex [bbox filter_cap] 2] + 1.0}]
set y_cap_strap [expr {$dev(filter_cap,lo) + 0.5}]
strap filter_cap {0 1 2 3 4 5 6 7 8 9 10 11 12} $y_cap_strap {} $x_vsss
cut 2 $x_vsss $y_cap_strap
foreach p $dev(filter_cap,pads) {
    cut 1 [lindex $p 0] $y_gate
}
set x_gate_end [lindex [lindex $dev(filter_cap,pads) end] 0]
seg metal2 $x_gate_trunk $y_gate $x_gate_end $y_gate
cut 2 $x_gate_trunk $y_gate

# ---------------------------------------------------------------- switch row and logic of each bit
set isig_xs {}
set vdd_xs {}
foreach name {c3 c2 c1 c0 f3 f2 f1 f0} {
    set x0 $xs($name)
    lassign $switch($name) w l nf
    set x [mos_edge ${name}_dump nfet_01v8 $switch($name) [expr {$x0 + 1.0}] $y_switch_hi top {topc 0 botc 1}]
    mos_edge ${name}_steer nfet_01v8 $switch($name) [expr {$x + 0.6}] $y_switch_hi top {topc 0 botc 1}
    set dump ${name}_dump
    set steer ${name}_steer

    # Join the drain stripes
    set y_bar [expr {$dev($steer,hi) + 0.3}]
    if {$nf == 1} {
        set x_vdd [sx $dump 0]
        set x_isig [sx $steer 1]
        foreach x [list [sx $dump 1] [sx $steer 0]] {
            seg metal1 $x $dev($steer,hi) $x $y_bar 0.23
        }
        seg metal1 [sx $dump 1] $y_bar [sx $steer 0] $y_bar 0.23
    } else {
        set x_vdd [sx $dump 1]
        set x_isig [sx $steer 1]
        set y_mid [sy $steer 0.5]
        strap $dump {0 2} $y_mid
        strap $steer {0 2} $y_mid [sx $dump 2]
        foreach x [list [sx $dump 2] [sx $steer 0]] {
            seg metal1 $x $dev($steer,hi) $x $y_bar 0.23
        }
        seg metal1 [sx $dump 2] $y_bar [sx $steer 0] $y_bar 0.23
    }

    # Raise isig and vdd stripes to their lines
    seg metal1 $x_vdd $dev($dump,hi) $x_vdd $y_vdd_line 0.23
    cut 1 $x_vdd $y_vdd_line
    lappend vdd_xs $x_vdd
    seg metal1 $x_isig $dev($steer,hi) $x_isig $y_isig 0.23
    cut 1 $x_isig $y_isig
    lappend isig_xs $x_isig

    # Drop the cascode drain to the steering switch
    set xd $x_cascode_drain($name)
    set xs0 [sx $steer 0]
    seg metal1 $xd $y_cascode_lo($name) $xd $y_drain 0.23
    seg metal1 $xd $y_drain $xs0 $y_drain 0.23
    seg metal1 $xs0 $y_drain $xs0 $y_bar 0.23

    # Join the switch gate pads
    set last [expr {$nf - 1}]
    gate_bar $dump [list 0 $last]
    gate_bar $steer [list 0 $last]
    lassign [pad_via $dump 0 -1] x_dump_pad y_dump_pad
    lassign [pad_via $steer 0 -1] x_steer_pad y_steer_pad

    # Place the inverter pair
    # The pfets sit under the nfets with their stripes aligned, and the gate pads face each other across the gap.
    set xi [expr {$x0 + 1.0}]
    set x [mos_edge ${name}_invert_n nfet_01v8 $invert_n $xi $y_n_lo bottom {topc 0 botc 1}]
    mos_edge ${name}_invert_p pfet_01v8 $invert_p [expr {$xi - 0.18}] $y_p_hi top {topc 1 botc 0}
    set xr [expr {$x + 0.8}]
    mos_edge ${name}_restore_n nfet_01v8 $invert_n $xr $y_n_lo bottom {topc 0 botc 1}
    mos_edge ${name}_restore_p pfet_01v8 $invert_p [expr {$xr - 0.18}] $y_p_hi top {topc 1 botc 0}
    foreach stage {invert restore} {
        lassign [inverter ${name}_${stage}_n ${name}_${stage}_p] in($stage) out($stage)
    }

    # Feed the bit and the restore stage
    set x_pin($name) [expr {$x0 + 0.4}]
    cut 2 $x_pin($name) $y_stub
    seg metal2 $x_pin($name) $y_stub $in(invert) $y_stub 0.26
    seg metal2 $out(invert) $y_stub $in(restore) $y_stub 0.26

    # Route inverted and local to the switch gates
    seg metal2 $out(invert) [sy ${name}_invert_p 0.5] $out(invert) $y_inverted 0.26
    seg metal2 $out(invert) $y_inverted $x_dump_pad $y_inverted 0.26
    seg metal2 $x_dump_pad $y_inverted $x_dump_pad $y_dump_pad 0.26
    seg metal2 $out(restore) [sy ${name}_restore_p 0.5] $out(restore) $y_local 0.26
    seg metal2 $out(restore) $y_local $x_steer_pad $y_local 0.26
    seg metal2 $x_steer_pad $y_local $x_steer_pad $y_steer_pad 0.26
}
seg metal2 [tcl::mathfunc::min {*}$isig_xs] $y_isig [tcl::mathfunc::max {*}$isig_xs] $y_isig
seg metal2 [tcl::mathfunc::min {*}$vdd_xs] $y_vdd_line $x_vdd_tie $y_vdd_line
cut 2 $x_vdd_tie $y_vdd_line
seg metal3 $x_vdd_tie $y_vdd $x_vdd_tie $y_vdd_line 0.4
drop $x_vdd_tie $y_vdd

# ---------------------------------------------------------------- replica slice
# Place the replica switch under its cascode
# The cascode gate reaches the switch's ib_sink stripe round the left side.
set x0 $xs(replica)
set xd [sx replica_cascode0 1]
set switch_x [expr {$xd - 0.735}]
mos_edge replica_switch nfet_01v8 $replica_switch $switch_x $y_switch_hi top {topc 0 botc 1}
seg metal1 $xd $y_cascode_lo(replica) $xd $dev(replica_switch,hi) 0.23
lassign [pad replica_cascode0 0] px py
set x_left [expr {$x0 + 0.55}]
set y_turn [expr {$dev(replica_switch,hi) + 0.45}]
set xs0 [sx replica_switch 0]
seg metal1 $px $py $x_left $py 0.23
seg metal1 $x_left $py $x_left $y_turn 0.23
seg metal1 $x_left $y_turn $xs0 $y_turn 0.23
seg metal1 $xs0 $y_turn $xs0 $dev(replica_switch,hi) 0.23
set y_ib_line [sy replica_switch 0.5]
cut 1 $xs0 $y_ib_line
seg metal2 $x_ib $y_ib_line $xs0 $y_ib_line
cut 2 $x_ib $y_ib_line
lassign [pad_via replica_switch 0 -1] px py
seg metal2 $px $py $px $y_vdd 0.26
cut 1 $px $y_vdd

# ---------------------------------------------------------------- fast slice
# Place the bypass gate and its inverter
set x0 $xs(fast)
set xb [expr {$x0 + 1.0}]
set x [mos_edge bypass_n nfet_01v8 $bypass_n $xb $y_n_lo bottom {topc 1 botc 0}]
mos_edge bypass_p pfet_01v8 $bypass_p [expr {$xb - 0.18}] $y_p_hi top {topc 0 botc 1}
set xf [expr {$x + 1.0}]
mos_edge fast_invert_n nfet_01v8 $invert_n $xf $y_n_lo bottom {topc 0 botc 1}
mos_edge fast_invert_p pfet_01v8 $invert_p [expr {$xf - 0.18}] $y_p_hi top {topc 1 botc 0}

foreach k {0 1} {
    set x [sx bypass_n $k]
    seg metal1 $x $dev(bypass_p,hi) $x $dev(bypass_n,lo) 0.23
}
set y_tg_ib [sy bypass_n 0.5]
cut 1 [sx bypass_n 0] $y_tg_ib
seg metal2 $x_ib $y_tg_ib [sx bypass_n 0] $y_tg_ib
cut 2 $x_ib $y_tg_ib
set y_tg_gate [sy bypass_p 0.5]
cut 1 [sx bypass_p 1] $y_tg_gate
seg metal2 $x_gate_trunk $y_tg_gate [sx bypass_p 1] $y_tg_gate
cut 2 $x_gate_trunk $y_tg_gate
seg metal3 $x_gate_trunk $y_tg_gate $x_gate_trunk [track_y 13] 0.4

lassign [inverter fast_invert_n fast_invert_p] x_s0 x_s1

# Route bias_fast and fast_inverted
# fast_inverted runs under the pfet row to the gate of bypass_p.
set x_pin(fast) [expr {$x0 + 0.4}]
cut 2 $x_pin(fast) $y_stub
seg metal2 $x_pin(fast) $y_stub $x_s0 $y_stub 0.26
lassign [pad_via bypass_n 0 1] px py
cut 2 $x_pin(fast) $py
seg metal2 $x_pin(fast) $py $px $py 0.26
set y_bias_fast $py
lassign [pad_via bypass_p 0 -1] px py
seg metal2 $x_s1 [sy fast_invert_n 0.5] $x_s1 $py 0.26
seg metal2 $x_s1 $py $px $py 0.26

# ---------------------------------------------------------------- rails and trunks
set x_rail0 [expr {$xs(fast) - 0.25}]
set x_rail1 $x_end_tap
tap_line p $x_rail0 $y_vss $x_rail1 $y_vss
tap_line n $x_rail0 $y_vdd $x_rail1 $y_vdd
rect nwell [expr {$x_rail0 - 0.4}] [expr {$y_vdd - 0.4}] [expr {$x_rail1 + 0.4}] [expr {$y_p_hi + 0.7}]

# Tap the substrate between the slices and round the filter capacitor
foreach name $slice_order {
    tap_line p [expr {$xs($name) - 0.25}] $y_vss [expr {$xs($name) - 0.25}] $y_cascode_hi
}
set y_cap_top_tap [expr {$y_gate + 0.9}]
set y_cap_bottom_tap [expr {$dev(filter_cap,lo) - 0.9}]
set x_cap_right [expr {[lindex [bbox filter_cap] 2] + 0.3}]
tap_line p $x_end_tap $y_vss $x_end_tap $y_cap_top_tap
tap_line p $x_end_tap $y_cap_bottom_tap $x_cap_right $y_cap_bottom_tap
tap_line p $x_end_tap $y_cap_top_tap $x_cap_right $y_cap_top_tap

# Run the pin trunks to the bottom edge
set y_bottom 0.0
seg metal3 $x_ib $y_bottom $x_ib $res(filter_0,bottom) 0.4
seg metal3 $x_vsss $y_bottom $x_vsss [track_y 0] 0.4
cut 2 $x_vsss [track_y 0]
join_track bottom 0 vsss $x_vsss
foreach name {fast c3 c2 c1 c0 f3 f2 f1 f0} {
    seg metal3 $x_pin($name) $y_bottom $x_pin($name) $y_stub 0.4
}
set x_isig [tcl::mathfunc::max {*}$isig_xs]
cut 2 $x_isig $y_isig
seg metal3 $x_isig $y_bottom $x_isig $y_isig 0.4
seg metal3 $x_pin(fast) $y_stub $x_pin(fast) $y_bias_fast 0.4

# Draw the tracks
foreach key [array names tracks] {
    lassign [split $key ,] kind k net
    set y [expr {$kind eq "top" ? [top_track_y $k] : [track_y $k]}]
    set xs_net $tracks($key)
    seg metal2 [tcl::mathfunc::min {*}$xs_net] $y [tcl::mathfunc::max {*}$xs_net] $y
}

# ---------------------------------------------------------------- ports
pins_at [list \
    isig metal3 $x_isig 0.2 \
    ib_sink metal3 $x_ib 0.2 \
    bias_fast metal3 $x_pin(fast) 0.2 \
    c0 metal3 $x_pin(c0) 0.2 \
    c1 metal3 $x_pin(c1) 0.2 \
    c2 metal3 $x_pin(c2) 0.2 \
    c3 metal3 $x_pin(c3) 0.2 \
    f0 metal3 $x_pin(f0) 0.2 \
    f1 metal3 $x_pin(f1) 0.2 \
    f2 metal3 $x_pin(f2) 0.2 \
    f3 metal3 $x_pin(f3) 0.2 \
    vdd metal1 [expr {$x_rail0 + 0.5}] $y_vdd \
    vss metal1 [expr {$x_rail0 + 0.5}] $y_vss \
    vsss metal3 $x_vsss 0.2]

# ---------------------------------------------------------------- orientation
# Turn the leaf upside down, so the pins face the core above it in the macro
turn_upside_down fcf_sink

# ---------------------------------------------------------------- output
finish fcf_sink
