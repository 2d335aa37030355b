# Filter core layout

# Switch sizes: total width, length, fingers (um), as in the core schematic
set switch(top_n)    {1 0.15 1}
set switch(top_p)    {16 0.15 2}
set switch(bottom_n) {4 0.15 1}
set switch(bottom_p) {16 0.15 2}
set switch(reset_n)  {4 0.15 1}
set switch(reset_p)  {10 0.15 2}
set switch(steer_n)  {0.65 0.15 1}
set switch(steer_p)  {2 0.15 1}
set switch(dump_n)   {0.65 0.15 1}
set switch(dump_p)   {4 0.15 2}

# Feedback and compensation capacitor sides (um)
set cf_side 21.30
set compensation_side 3.70

# OTA sizes: total width, length, fingers (um), as in the OTA schematic
set ota(reference)      {6 1 2}
set ota(tail_feed)      {3 1 1}
set ota(cascode_feed)   {3 1 1}
set ota(tail_unit)      {2 1 1}
set ota(cascode_sink)   {2 1 1}
set ota(cascode_p_bias) {1 1.5 1}
set ota(cascode_n_bias) {1 6 1}
set ota(tail)           {32 1 16}
set ota(input)          {10 0.5 1}
set ota(source)         {60 1 20}
set ota(cascode_p)      {60 0.3 6}
set ota(cascode_n)      {12 0.5 2}
set ota(mirror)         {12 1 2}
set ota(driver)         {40 0.3 4}
set ota(load)           {144 1 48}
set ota(zero)           {1.41 5}
set ota(miller)         {19 19}

# Drawing procedures
source [file join [file dirname [info script]] lib draw.tcl]

load fcf_core
box values 0 0 0 0

# ---------------------------------------------------------------- OTA
# Power rails and the bottom edge, which lies below the vss rail to make room for the inn run
set vss_y 0.4
set vdd_y 60.8
set bottom_edge -2.0
set y_bottom_pin [expr {$bottom_edge + 0.2}]

# Nfet rows: tail and bias (row 3), pairs (row 2), cascodes and driver (row 1)
set row3 2.6
set row2 11.5
set row1 23.5

set x [mos tail nfet_01v8 $ota(tail) 1.4 $row3]
set x [mos tail_unit nfet_01v8 $ota(tail_unit) [expr {$x + 0.6}] $row3]
set x [mos cascode_sink nfet_01v8 $ota(cascode_sink) [expr {$x + 0.6}] $row3]

# Input pair as A B B A in one four-finger device, dummies apart
lassign $ota(input) w l
set input_finger [list [expr {$w / 2.0}] $l 1]
set x [mos input_dummy_l nfet_01v8 $input_finger 1.4 $row2]
set x [mos input nfet_01v8 [list [expr {$w * 2.0}] $l 4] [expr {$x + 0.6}] $row2]
set x [mos input_dummy_r nfet_01v8 $input_finger [expr {$x + 0.6}] $row2]

# Folding mirror as A B B A, dummies apart
lassign $ota(mirror) w l nf
set mirror_finger [list [expr {$w / $nf}] $l 1]
set x [mos mirror_dummy_l nfet_01v8 $mirror_finger 10.0 $row2]
set x [mos mirror nfet_01v8 [list [expr {$w * 2.0}] $l [expr {$nf * 2}]] [expr {$x + 0.6}] $row2]
set x [mos mirror_dummy_r nfet_01v8 $mirror_finger [expr {$x + 0.6}] $row2]

set x [mos cascode_n_bias nfet_01v8 $ota(cascode_n_bias) 1.4 $row1]
set x [mos driver nfet_01v8 $ota(driver) 8.6 $row1]
set x [mos cascode_n_first nfet_01v8 $ota(cascode_n) 12.2 $row1]
set x [mos cascode_n_mirror nfet_01v8 $ota(cascode_n) [expr {$x + 0.63}] $row1]

set nmos_ring [list 0.4 $vss_y 27.8 30.8]
tap_ring p {*}$nmos_ring {l r b}

# Pfet cascodes and their bias
set row_cascode 39.5
set x [mos cascode_p_first pfet_01v8 $ota(cascode_p) 9.5 $row_cascode]
set x [mos cascode_p_mirror pfet_01v8 $ota(cascode_p) $x $row_cascode]
set x [mos cascode_p_bias pfet_01v8 $ota(cascode_p_bias) 18.5 $row_cascode]
set cascode_ring [list 0.4 32.8 22.2 46.8]
tap_ring n {*}$cascode_ring {l r}

# Pfet sources and load
set row_source 52.0
set row_load 57.5
set x [mos tail_feed pfet_01v8 $ota(tail_feed) 1.5 $row_source]
set x [mos cascode_feed pfet_01v8 $ota(cascode_feed) $x $row_source]
set x [mos reference pfet_01v8 $ota(reference) $x $row_source]
lassign $ota(source) w l nf
set x [mos source pfet_01v8 [list [expr {$w * 2.0}] $l [expr {$nf * 2}]] $x $row_source]
set x [mos load pfet_01v8 $ota(load) 1.5 $row_load]
set pmos_ring [list 0.4 49.0 65.0 $vdd_y]
tap_ring n {*}$pmos_ring {l r t}

# Join the well rings and extend the rails across the core
seg metal1 0.4 [lindex $cascode_ring 3] 0.4 [lindex $pmos_ring 1] 0.23
set right_edge 128.2
seg metal1 0.4 $vss_y $right_edge $vss_y 0.23
seg metal1 0.4 $vdd_y $right_edge $vdd_y 0.23

# Trunks of the OTA (metal3)
set t_vbn 2.1
set t_vbn_cascode 2.9
set t_fold_p 3.6
set t_fold_n 4.8
set t_tail 5.6
set t_inn 6.4
set t_vref 7.2
set t_out 10.0
set t_fs 12.4
set t_first 13.2
set t_ms 15.0
set t_mirror 15.8
set t_vbp 19.5

# Tail and bias row
set y_vss [sy tail 0.2]
set y_tail [sy tail 0.8]
set y_vbp [sy cascode_sink 0.5]
strap tail {0 2 4 6 8 10 12 14 16} $y_vss 0.4
strap tail {1 3 5 7 9 11 13 15} $y_tail
strap tail_unit {1} $y_vss
strap cascode_sink {0} $y_vss [sx tail_unit 1] [lindex $nmos_ring 2]
cut 1 0.4 $y_vss
cut 1 [lindex $nmos_ring 2] $y_vss
strap cascode_sink {1} $y_vbp $t_vbp
set y_gate [gate_bar tail {0 15}]
gate_bar cascode_sink {0}
seg metal1 [lindex [pad tail 0] 0] $y_gate [lindex [pad cascode_sink 0] 0] $y_gate 0.23
diode tail_unit 0
set y_vbn [expr {$y_gate + 0.6}]
riser $t_vbn $y_gate $y_vbn
cut 2 $t_vbn $y_vbn
cut 2 $t_tail $y_tail
cut 2 $t_vbp $y_vbp

# Shared vss line under the pairs
set y_pair_vss 7.9
seg metal2 0.4 $y_pair_vss [lindex $nmos_ring 2] $y_pair_vss
cut 1 0.4 $y_pair_vss
cut 1 [lindex $nmos_ring 2] $y_pair_vss
foreach name {input_dummy_l input_dummy_r mirror_dummy_l mirror_dummy_r} {
    tie_dummy $name $y_pair_vss
}

# Input pair: stripes fold_p tail fold_n tail fold_p, gates A (vref) on fingers 0 and 3
set y_fold_p [sy input 0.8]
set y_in_tail [sy input 0.5]
set y_fold_n [sy input 0.2]
strap input {0 4} $y_fold_p $t_fold_p
strap input {1 3} $y_in_tail $t_tail
strap input {2} $y_fold_n $t_fold_n
cut 2 $t_fold_p $y_fold_p
cut 2 $t_tail $y_in_tail
cut 2 $t_fold_n $y_fold_n
set y_pad [lindex [pad input 0] 1]
set y_a [expr {$y_pad + 0.65}]
set y_b [expr {$y_pad + 1.25}]
foreach k {0 3} {
    lassign [pad input $k] px
    riser $px $y_pad $y_a
}
seg metal2 [lindex [pad input 0] 0] $y_a $t_vref $y_a
gate_bar input {1 2}
set x_b [expr {([lindex [pad input 1] 0] + [lindex [pad input 2] 0]) / 2.0}]
riser $x_b $y_pad $y_b
seg metal2 $x_b $y_b $t_inn $y_b
cut 2 $t_vref $y_a
cut 2 $t_inn $y_b
trunk $t_vref $y_bottom_pin $y_a
trunk $t_inn -0.6 $y_b
trunk $t_tail $y_tail $y_in_tail

# Folding mirror: stripes first_source vss mirror_source vss first_source
set y_fs [sy mirror 0.7]
set y_ms [sy mirror 0.35]
strap mirror {0 4} $y_fs
strap mirror {2} $y_ms $t_ms
foreach k {1 3} {
    set xk [sx mirror $k]
    seg metal1 $xk $dev(mirror,lo) $xk $y_pair_vss 0.23
    cut 1 $xk $y_pair_vss
}
set y_mirror_gate [expr {[gate_bar mirror {0 3}] + 0.6}]
riser $t_mirror [lindex [pad mirror 0] 1] $y_mirror_gate
cut 2 $t_mirror $y_mirror_gate
cut 2 $t_fs $y_fs
cut 2 $t_ms $y_ms

# Cascode row: bias, driver, cascode pair
set y_cb [sy cascode_n_bias 0.5]
strap cascode_n_bias {0} $y_cb 0.4
cut 1 0.4 $y_cb
diode cascode_n_bias 1
set y_vbn_cascode [cascode_gates cascode_n_first cascode_n_mirror 1 cascode_n_bias $t_vbn_cascode 0.6]

set y_driver_vss [sy driver 0.3]
set y_out [sy driver 0.7]
strap driver {0 2 4} $y_driver_vss 0.4
cut 1 0.4 $y_driver_vss
strap driver {1 3} $y_out $t_out
cut 2 $t_out $y_out
set y_driver_gate [gate_bar driver {0 3}]
set y_first_gate [expr {$y_driver_gate + 0.7}]
set x_gate [lindex [pad driver 3] 0]
riser $x_gate $y_driver_gate $y_first_gate
seg metal2 $x_gate $y_first_gate $t_first $y_first_gate
cut 2 $t_first $y_first_gate

set y_n_source [sy cascode_n_first 0.3]
set y_n_drain [sy cascode_n_first 0.7]
strap cascode_n_first {0 2} $y_n_source $t_fs
strap cascode_n_first {1} $y_n_drain $t_first
strap cascode_n_mirror {0 2} $y_n_source
strap cascode_n_mirror {1} $y_n_drain $t_mirror
cut 2 $t_fs $y_n_source
cut 2 $t_first $y_n_drain
cut 2 $t_ms $y_n_source
cut 2 $t_mirror $y_n_drain
trunk $t_fs $y_fs $y_n_source
trunk $t_ms $y_ms $y_n_source

# Pfet cascode row: fold on even stripes, drains on odd ones
set y_p_fold_n [sy cascode_p_first 0.1]
set y_p_fold_p [sy cascode_p_first 0.3]
set y_p_drain [sy cascode_p_first 0.7]
strap cascode_p_first {0 2 4 6} $y_p_fold_p $t_fold_p
strap cascode_p_first {1 3 5} $y_p_drain $t_first
strap cascode_p_mirror {0 2 4 6} $y_p_fold_n $t_fold_n
strap cascode_p_mirror {1 3 5} $y_p_drain $t_mirror
cut 2 $t_fold_p $y_p_fold_p
cut 2 $t_fold_n $y_p_fold_n
cut 2 $t_first $y_p_drain
cut 2 $t_mirror $y_p_drain
trunk $t_first $y_n_drain $y_p_drain
set y_vbp_line [cascode_gates cascode_p_first cascode_p_mirror 5 cascode_p_bias $t_vbp 0.7]
diode cascode_p_bias 0
strap cascode_p_bias {1} $row_cascode [lindex $cascode_ring 2]
cut 1 [lindex $cascode_ring 2] $row_cascode
trunk $t_mirror $y_mirror_gate $y_p_drain
trunk $t_vbp $y_vbp $y_vbp_line

# Source row: tail_feed, cascode_feed, reference, then the source array
# The array is A A B B B B A A in pairs of fingers: stripe 8k+1 and 8k+7 drain fold_p, 8k+3 and 8k+5 fold_n.
set y_src_vdd [sy source 0.2]
set y_src_p [sy source 0.5]
set y_src_n [sy source 0.8]
set even {}
set drains_p {}
set drains_n {}
for {set k 0} {$k <= 40} {incr k} {
    switch [expr {$k % 8}] {
        1 - 7 { lappend drains_p $k }
        3 - 5 { lappend drains_n $k }
        default { lappend even $k }
    }
}
strap source $even $y_src_vdd 0.4 [lindex $pmos_ring 2]
strap reference {1} $y_src_vdd
strap cascode_feed {1} $y_src_vdd
strap tail_feed {1} $y_src_vdd
cut 1 0.4 $y_src_vdd
cut 1 [lindex $pmos_ring 2] $y_src_vdd
strap source $drains_p $y_src_p $t_fold_p
strap source $drains_n $y_src_n $t_fold_n
cut 2 $t_fold_p $y_src_p
cut 2 $t_fold_n $y_src_n
trunk $t_fold_p $y_fold_p $y_src_p
trunk $t_fold_n $y_fold_n $y_src_n
strap tail_feed {0} $y_src_p $t_vbn
cut 2 $t_vbn $y_src_p
trunk $t_vbn $y_vbn $y_src_p
strap cascode_feed {0} $y_src_n $t_vbn_cascode
cut 2 $t_vbn_cascode $y_src_n
trunk $t_vbn_cascode $y_vbn_cascode $y_src_n

# ib: gates of the source row and the load, and the reference drains
set x_ib 0.95
set y_ib_source [gate_bar tail_feed {0}]
seg metal1 $x_ib $y_ib_source [lindex [pad source end] 0] $y_ib_source 0.23
diode reference 0
diode reference 2
set y_ib_load [gate_bar load {0 47}]
seg metal1 $x_ib $y_ib_load [lindex [pad load 0] 0] $y_ib_load 0.23
seg metal1 $x_ib $y_ib_source $x_ib $y_ib_load 0.23

# Load: vdd on even stripes, out on odd ones, out carried on to the core
set y_load_vdd [sy load 0.25]
set y_load_out [sy load 0.75]
set odd {}
set even {}
for {set k 0} {$k <= 48} {incr k} {
    if {$k % 2} { lappend odd $k } else { lappend even $k }
}
set t_core_out 67.5
strap load $even $y_load_vdd 0.4 [lindex $pmos_ring 2]
cut 1 0.4 $y_load_vdd
cut 1 [lindex $pmos_ring 2] $y_load_vdd
strap load $odd $y_load_out $t_out $t_core_out
cut 2 $t_out $y_load_out
cut 2 $t_core_out $y_load_out
trunk $t_out $y_out $y_load_out

# Device width and edges
proc width {name} { lassign [bbox $name] a b c d; expr {$c - $a} }
proc left {name} { lindex [bbox $name] 0 }
proc right {name} { lindex [bbox $name] 2 }

# Gate access of a switch device: x and the span of metal1 that carries the gate
proc gate_access {name side} {
    global dev
    if {[llength $dev($name,pads)] == 1} {
        lassign [pad $name 0] x y
        return [list $x $y $y]
    }
    lassign [pad $name 0] - y0
    lassign [pad $name end] - y1
    if {$y0 == $y1} {
        set y [gate_bar $name [list 0 [expr {[llength $dev($name,pads)] - 1}]]]
        lassign [pad $name [expr {$side eq "l" ? 0 : "end"}]] x
        return [list $x $y $y]
    }
    set x [pad_loop $name $side]
    return [list $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}

# Riser from a gate through the ring edge to a metal2 line, which runs to a trunk
proc gate_line {access up ring_edge y_line x_trunk} {
    lassign $access x ylo yhi
    if {$up} {
        set y_via [expr {$ring_edge - 0.5}]
        seg metal1 $x $yhi $x $y_via 0.23
    } else {
        set y_via [expr {$ring_edge + 0.5}]
        seg metal1 $x $ylo $x $y_via 0.23
    }
    cut 1 $x $y_via
    seg metal2 $x $y_via $x $y_line
    seg metal2 $x $y_line $x_trunk $y_line
    cut 2 $x_trunk $y_line
}

# Ring box round one device, stretched to a shared height
proc device_ring {type name y1 y2} {
    set box [list [expr {[left $name] - 0.9}] $y1 [expr {[right $name] + 0.9}] $y2]
    tap_ring $type {*}$box
    return $box
}

# ---------------------------------------------------------------- core
set cf_left 81.0
set cy 27.0
set t_core_vss 68.3
set t_core_vdd 69.1
set t_rstn 69.9
set t_rstp 70.7
set t_sum 106.0
set t_isig 112.2
set t_vdump 119.7
array set t_phase {phu 121.0 phu_b 121.8 phf 122.6 phf_b 123.4 phs 124.2 phs_b 125.0 phd 125.8 phd_b 126.6}
set t_vdd_r 127.4
set t_vss_r 128.2
set top_edge 61.5

# Feedback capacitor, top plate on metal4
set shapes [generate sky130_fd_pr__cap_mim_m3_1 cf w $cf_side l $cf_side]
lassign [dict get $shapes bbox] bx1 by1 bx2 by2
place_origin cf $shapes [expr {$cf_left - $bx1}] $cy
lassign [lindex [dict get $shapes mimcapcontact] 0] px1 py1 px2 py2
set cf_top [list [expr {$cf_left - $bx1 + $px1}] [expr {$cy + $py1}] [expr {$cf_left - $bx1 + $px2}] [expr {$cy + $py2}]]
set x_c [expr {([lindex $cf_top 0] + [lindex $cf_top 2]) / 2.0}]
lassign [lindex [dict get $shapes via3] 0] sx1 sy1 sx2 sy2
set cf_strip_x [expr {$cf_left - $bx1 + ($sx1 + $sx2) / 2.0}]
set cf_strip_y1 [expr {$cy + $sy1}]
set cf_strip_y2 [expr {$cy + $sy2}]

# Metal4 from a plate bus to the top plate of Cf
proc to_top_plate {x y} {
    global cf_top
    lift $x $y
    set y_end [expr {max([lindex $cf_top 1] + 0.5, min($y, [lindex $cf_top 3] - 0.5))}]
    seg metal4 $x $y $x $y_end 0.4
}

# Metal4 from a plate bus to the bottom plate, through the generator's metal4 strip beside it
# Metal3 next to the capm edge breaks capm.11 even where it belongs to the plate.
proc to_bottom_plate {x y} {
    global cf_strip_x cf_strip_y1 cf_strip_y2
    lift $x $y
    set y_end [expr {max($cf_strip_y1 + 0.5, min($y, $cf_strip_y2 - 0.5))}]
    seg metal4 $x $y $cf_strip_x $y 0.4
    seg metal4 $cf_strip_x $y $cf_strip_x $y_end 0.4
}

set x_reset_plate 79.3

# Flip gates: the top plate pair above Cf, the bottom plate pair mirrored below it
set yc_top [expr {$cy + 17.8}]
set yc_bottom [expr {$cy - 17.8}]
foreach {group yc n p up} [list top $yc_top top_n top_p 1 bottom $yc_bottom bottom_n bottom_p 0] {
    set contacts [expr {$up ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set out_n ${group}_out_n
    set out_p ${group}_out_p
    set sum_p ${group}_sum_p
    set sum_n ${group}_sum_n
    mos $out_p pfet_01v8 $switch($p) 0 $yc $contacts
    shift $out_p [expr {$x_c - 1.5 - [width $out_p]}]
    mos $sum_p pfet_01v8 $switch($p) [expr {$x_c + 1.5}] $yc $contacts
    mos $out_n nfet_01v8 $switch($n) 0 $yc $contacts
    shift $out_n [expr {[left $out_p] - 3.0 - [width $out_n]}]
    mos $sum_n nfet_01v8 $switch($n) [expr {[right $sum_p] + 3.0}] $yc $contacts
    set ys {}
    foreach name [list $out_n $out_p $sum_p $sum_n] {
        lassign [bbox $name] a b c d
        lappend ys $b $d
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.9}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.9}]
    set ring_out [device_ring p $out_n $y1 $y2]
    set ring_sum [device_ring p $sum_n $y1 $y2]
    set ring_well [list [expr {[left $out_p] - 0.9}] $y1 [expr {[right $sum_p] + 0.9}] $y2]
    tap_ring n {*}$ring_well

    # Plate, out and sum buses; the plate bus faces Cf
    set dir [expr {$up ? -1 : 1}]
    set y_plate [expr {$yc + 0.3 * $dir}]
    set y_side [expr {$yc - 0.3 * $dir}]
    strap $out_n {1} $y_plate
    strap $out_p {1} $y_plate
    strap $sum_p {1} $y_plate
    strap $sum_n {0} $y_plate
    seg metal2 [sx $out_n 1] $y_plate [sx $sum_n 0] $y_plate
    strap $out_n {0} $y_side $t_core_out
    strap $out_p {0 2} $y_side [sx $out_n 0]
    cut 2 $t_core_out $y_side
    strap $sum_n {1} $y_side $t_sum
    strap $sum_p {0 2} $y_side [sx $sum_n 1]
    cut 2 $t_sum $y_side
    set y_side_$group $y_side
    seg metal2 [sx $out_n 1] $y_plate $x_reset_plate $y_plate
    cut 2 $x_reset_plate $y_plate
    set y_plate_$group $y_plate

    # Supplies to the trunks beside the core
    set y_vss [expr {$yc - 2.0 * $dir}]
    set y_vdd [expr {$yc - 3.0 * $dir}]
    cut 1 [lindex $ring_out 0] $y_vss
    seg metal2 [lindex $ring_out 0] $y_vss $t_core_vss $y_vss
    cut 2 $t_core_vss $y_vss
    cut 1 [lindex $ring_well 0] $y_vdd
    seg metal2 [lindex $ring_well 0] $y_vdd $t_core_vdd $y_vdd
    cut 2 $t_core_vdd $y_vdd
    cut 1 [lindex $ring_sum 2] $y_vss
    seg metal2 [lindex $ring_sum 2] $y_vss $t_vss_r $y_vss
    cut 2 $t_vss_r $y_vss
    set y_supply_$group [list $y_vss $y_vdd]

    # Phase lines outside the ring, the leftmost gate on the outermost line
    set edge [expr {$up ? $y2 : $y1}]
    set step [expr {$up ? 0.6 : -0.6}]
    if {$up} {
        set phases [list $out_n phu $out_p phu_b $sum_p phf_b $sum_n phf]
    } else {
        set phases [list $out_n phf $out_p phf_b $sum_p phu_b $sum_n phu]
    }
    set i 3
    foreach {name phase} $phases {
        set side [expr {[string match *out* $name] ? "l" : "r"}]
        set y_line [expr {$edge + $step * (0.7 / 0.6 + $i)}]
        gate_line [gate_access $name $side] $up $edge $y_line $t_phase($phase)
        lappend phase_lines($phase) $y_line
        incr i -1
    }
}

# Join the plate buses to Cf
to_top_plate $x_c $y_plate_top
to_bottom_plate $x_c $y_plate_bottom

# Plate trunks: out on the OTA side, sum on the far side
trunk $t_core_out $y_side_bottom $y_load_out
trunk $t_sum $y_bottom_pin $y_side_top

# Reset switch left of Cf
mos reset_n nfet_01v8 $switch(reset_n) 72.4 $cy
mos reset_p pfet_01v8 $switch(reset_p) [expr {[right reset_n] + 3.0}] $cy
set ys {}
foreach name {reset_n reset_p} {
    lassign [bbox $name] a b c d
    lappend ys $b $d
}
set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.9}]
set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.9}]
set ring_reset_n [device_ring p reset_n $y1 $y2]
set ring_reset_p [device_ring n reset_p $y1 $y2]
set y_top [expr {$cy + 0.6}]
set y_bot [expr {$cy - 0.6}]
strap reset_n {0} $y_top
strap reset_p {1} $y_top [sx reset_n 0] $x_reset_plate
strap reset_n {1} $y_bot
strap reset_p {0 2} $y_bot [sx reset_n 1] $x_reset_plate
cut 2 $x_reset_plate $y_top
cut 2 $x_reset_plate $y_bot
trunk $x_reset_plate $y_top $y_plate_top
trunk $x_reset_plate $y_plate_bottom $y_bot
cut 1 [lindex $ring_reset_n 0] [expr {$cy - 2.0}]
seg metal2 [lindex $ring_reset_n 0] [expr {$cy - 2.0}] $t_core_vss [expr {$cy - 2.0}]
cut 2 $t_core_vss [expr {$cy - 2.0}]
cut 1 [lindex $ring_reset_p 0] [expr {$cy - 3.0}]
seg metal2 [lindex $ring_reset_p 0] [expr {$cy - 3.0}] $t_core_vdd [expr {$cy - 3.0}]
cut 2 $t_core_vdd [expr {$cy - 3.0}]
set y_rstn [expr {$y2 + 0.7}]
set y_rstp [expr {$y2 + 1.3}]
gate_line [gate_access reset_n l] 1 $y2 $y_rstn $t_rstn
gate_line [gate_access reset_p l] 1 $y2 $y_rstp $t_rstp
trunk $t_rstn $y_rstn $top_edge
trunk $t_rstp $y_rstp $top_edge

# Input steering right of Cf: sum side first, dump side last
mos steer_sum_n nfet_01v8 $switch(steer_n) 107.9 $cy
mos steer_sum_p pfet_01v8 $switch(steer_p) [expr {[right steer_sum_n] + 3.0}] $cy
mos steer_dump_p pfet_01v8 $switch(dump_p) [expr {[right steer_sum_p] + 1.0}] $cy
mos steer_dump_n nfet_01v8 $switch(dump_n) [expr {[right steer_dump_p] + 3.0}] $cy
set ys {}
foreach name {steer_sum_n steer_sum_p steer_dump_p steer_dump_n} {
    lassign [bbox $name] a b c d
    lappend ys $b $d
}
set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.9}]
set y1 [expr {[tcl::mathfunc::min {*}$ys] - 1.5}]
set ring_steer_sum [device_ring p steer_sum_n $y1 $y2]
set ring_steer_dump [device_ring p steer_dump_n $y1 $y2]
set ring_steer_well [list [expr {[left steer_sum_p] - 0.9}] $y1 [expr {[right steer_dump_p] + 0.9}] $y2]
tap_ring n {*}$ring_steer_well

# The nfet stripes are too close for two vias in a row, so sum and vdump drop below the diffusion
set y_low [expr {$cy - 0.9}]
foreach {name k} {steer_sum_n 0 steer_dump_n 1} {
    set x [sx $name $k]
    seg metal1 $x $dev($name,lo) $x $y_low 0.23
    cut 1 $x $y_low
}
seg metal2 $t_sum $y_low [sx steer_sum_n 0] $y_low
strap steer_sum_p {0} $y_low [sx steer_sum_n 0]
cut 2 $t_sum $y_low
strap steer_sum_n {1} $cy
strap steer_sum_p {1} $cy
# The dump pfet has two fingers with isig on their shared middle stripe, to keep isig light
strap steer_dump_p {1} $cy
strap steer_dump_n {0} $cy [sx steer_sum_n 1]
cut 2 $t_isig $cy
seg metal2 [sx steer_dump_n 1] $y_low $t_vdump $y_low
strap steer_dump_p {0 2} $y_low [sx steer_dump_n 1]
cut 2 $t_vdump $y_low
trunk $t_isig $y_bottom_pin $cy
trunk $t_vdump $y_bottom_pin $y_low
set y_vdd [expr {$y1 + 0.9}]
set y_vss [expr {$y1 + 0.3}]
foreach x [list [lindex $ring_steer_sum 0] [lindex $ring_steer_sum 2] [lindex $ring_steer_dump 0] [lindex $ring_steer_dump 2]] {
    cut 1 $x $y_vss
}
seg metal2 [lindex $ring_steer_sum 0] $y_vss $t_vss_r $y_vss
cut 2 $t_vss_r $y_vss
cut 1 [lindex $ring_steer_well 2] $y_vdd
seg metal2 [lindex $ring_steer_well 2] $y_vdd $t_vdd_r $y_vdd
cut 2 $t_vdd_r $y_vdd
set i 3
foreach {name phase} {steer_sum_n phs steer_sum_p phs_b steer_dump_p phd_b steer_dump_n phd} {
    set y_line [expr {$y2 + 0.7 + 0.6 * $i}]
    gate_line [gate_access $name l] 1 $y2 $y_line $t_phase($phase)
    lappend phase_lines($phase) $y_line
    incr i -1
}

# Phase trunks up to the top edge
foreach phase [array names t_phase] {
    trunk $t_phase($phase) [tcl::mathfunc::min {*}$phase_lines($phase)] $top_edge
}

# Supply trunks, tied to the rails
set y_core_vss_top [lindex $y_supply_top 0]
set y_core_vdd_bottom [lindex $y_supply_bottom 1]
trunk $t_core_vss $vss_y $y_core_vss_top
drop $t_core_vss $vss_y
trunk $t_core_vdd $y_core_vdd_bottom $vdd_y
drop $t_core_vdd $vdd_y
trunk $t_vss_r $vss_y $y_core_vss_top
drop $t_vss_r $vss_y
trunk $t_vdd_r $y_vdd $vdd_y
drop $t_vdd_r $vdd_y

# Top plate compensation from out to sum, top plate on sum, fed with out from above the core
set shapes [generate sky130_fd_pr__cap_mim_m3_1 compensation w $compensation_side l $compensation_side]
lassign [dict get $shapes bbox] bx1 by1 bx2 by2
set comp_x [expr {107.6 - $bx1}]
set comp_y 37.0
place_origin compensation $shapes $comp_x $comp_y
set comp_box [list [expr {$comp_x + $bx1}] [expr {$comp_y + $by1}] [expr {$comp_x + $bx2}] [expr {$comp_y + $by2}]]
lassign [lindex [dict get $shapes mimcapcontact] 0] px1 py1 px2 py2
seg metal4 [expr {$comp_x + $px1 + 0.3}] $comp_y $t_sum $comp_y 0.4
cut 3 $t_sum $comp_y
set x_comp_out [expr {$comp_x + $bx2 + 1.5}]
seg metal3 [expr {$comp_x + $bx2 - 0.3}] $comp_y $x_comp_out $comp_y 0.4
set y_out_line 54.0
cut 2 $t_core_out $y_out_line
seg metal2 $t_core_out $y_out_line $x_comp_out $y_out_line
cut 2 $x_comp_out $y_out_line
trunk $x_comp_out $comp_y $y_out_line

# ---------------------------------------------------------------- edge pins
# inn and sum side by side on the bottom edge, vss guard lines on both sides
set x_inn [expr {$t_sum - 0.8}]
set x_guard_left [expr {$t_sum - 1.6}]
set x_guard_right [expr {$t_sum + 0.8}]
set y_inn_run -0.6
set y_guard_run -1.4

# Run inn under the vss rail from the input pair to its pin
cut 2 $t_inn $y_inn_run
seg metal2 $t_inn $y_inn_run $x_inn $y_inn_run
cut 2 $x_inn $y_inn_run
trunk $x_inn $y_bottom_pin $y_inn_run

# Guard the run on metal2 from below and along the vss rail above, which the phase lines pass over
seg metal2 0.4 $y_guard_run $x_guard_right $y_guard_run
seg metal1 0.4 $vss_y 0.4 $y_guard_run 0.23
cut 1 0.4 $y_guard_run
seg metal2 0.4 $vss_y $x_guard_right $vss_y
for {set x 0.4} {$x < $x_guard_right} {set x [expr {$x + 10.0}]} {
    cut 1 $x $vss_y
}

# Guard lines beside the two pins, from the vss rail to the edge
foreach x [list $x_guard_left $x_guard_right] {
    trunk $x $y_bottom_pin $vss_y
    drop $x $vss_y
    cut 2 $x $y_guard_run
}

# Carry out to the left edge on metal4
set y_out_pin 31.8
cut 3 $t_out $y_out_pin
seg metal4 0.2 $y_out_pin $t_out $y_out_pin 0.4

# Carry ib to the left edge on metal2
set y_ib_pin 54.5
cut 1 $x_ib $y_ib_pin
seg metal2 0.2 $y_ib_pin $x_ib $y_ib_pin

# ---------------------------------------------------------------- shield
# Metal5 on vss over Cf, the sum trunk and its pin, and the compensation MIM with its out feed.
# The lower part stops short of the isig trunk to keep isig light.
set shield_left [expr {$cf_left - 1.0}]
set shield_right [expr {$x_guard_right + 1.0}]
set shield_bottom $y_bottom_pin
set shield_top [expr {$y_side_top + 1.2}]
set shield_step [expr {[lindex $comp_box 1] - 1.0}]
set shield [list \
    [list $shield_left $shield_bottom $shield_right $shield_top] \
    [list $shield_right $shield_step [expr {$x_comp_out + 1.0}] $shield_top]]
foreach box $shield {
    rect metal5 {*}$box
}

# Block fill on metal3 to metal5 under the shield, in a cell of its own
# An obstruction layer painted in this cell would erase the metal under it. The generic fillblock
# type also blocks metal1 and metal2, which Magic's DRC then reads as wide metal beside every via1.
set fill_block fcf_core_fill_block
load $fill_block
foreach layer {obsm3 obsm4 obsm5} {
    tech unlock $layer
    foreach box $shield {
        rect $layer {*}$box
    }
}
save $fill_block
load fcf_core
box values 0 0 0 0
getcell $fill_block child 0 0 parent 0 0

# Tie the shield to the vss rail through via stacks along its lower edge
for {set x [expr {$shield_left + 2.0}]} {$x < $shield_right - 1.0} {set x [expr {$x + 6.0}]} {
    if {abs($x - $t_sum) < 2.5} { continue }
    drop $x $vss_y
    cut 3 $x $vss_y
    seg metal3 [expr {$x - 0.3}] $vss_y [expr {$x + 0.3}] $vss_y 0.4
    rect via4 [expr {$x - 0.59}] [expr {$vss_y - 0.59}] [expr {$x + 0.59}] [expr {$vss_y + 0.59}]
}

# ---------------------------------------------------------------- Miller compensation
set shapes [generate sky130_fd_pr__cap_mim_m3_1 miller w [lindex $ota(miller) 0] l [lindex $ota(miller) 1]]
lassign [dict get $shapes bbox] bx1 by1 bx2 by2
set miller_x [expr {43.5 - $bx1}]
set miller_y [expr {25.0 - $by1}]
place_origin miller $shapes $miller_x $miller_y
lassign [lindex [dict get $shapes mimcapcontact] 0] px1 py1 px2 py2
set miller_top_left [expr {$miller_x + $px1}]
set miller_right [expr {$miller_x + $bx2}]

# Zero resistor, first at its lower end
set shapes [generate sky130_fd_pr__res_high_po_[string map {. p} [format %.2f [lindex $ota(zero) 0]]] zero \
    l [lindex $ota(zero) 1] guard 0]
set heads [lsort -real -index 1 [dict get $shapes xpolycontact]]
lassign [lindex $heads 0] hx1 hy1 hx2 hy2
set x_zero 38.0
set y_first_line 31.8
set zero_y [expr {$y_first_line - ($hy1 + $hy2) / 2.0}]
place_origin zero $shapes $x_zero $zero_y
lassign [lindex $heads 1] hx1 hy1 hx2 hy2
set y_miller [on_grid [expr {$zero_y + ($hy1 + $hy2) / 2.0}]]
lassign [dict get $shapes bbox] bx1 by1 bx2 by2
tap_ring p [expr {$x_zero + $bx1 - 0.9}] [expr {$zero_y + $by1 - 0.9}] \
    [expr {$x_zero + $bx2 + 0.9}] [expr {$zero_y + $by2 + 0.9}]
set y_zero_vss [expr {$zero_y + $by1 - 0.9 + 0.6}]
cut 1 [expr {$x_zero + $bx1 - 0.9}] $y_zero_vss
seg metal2 [expr {$x_zero + $bx1 - 0.9}] $y_zero_vss [lindex $nmos_ring 2] $y_zero_vss
cut 1 [lindex $nmos_ring 2] $y_zero_vss

cut 1 $x_zero $y_first_line
seg metal2 $t_first $y_first_line $x_zero $y_first_line
cut 2 $t_first $y_first_line
cut 1 $x_zero $y_miller
set x_lift 41.6
seg metal2 $x_zero $y_miller $x_lift $y_miller
lift $x_lift $y_miller
seg metal4 $x_lift $y_miller [expr {$miller_top_left + 0.5}] $y_miller 0.4
seg metal3 [expr {$miller_right - 0.5}] 30.0 $t_core_out 30.0 0.4

# ---------------------------------------------------------------- ports
pins_at [list \
    isig metal3 $t_isig $y_bottom_pin \
    vdump metal3 $t_vdump $y_bottom_pin \
    vref metal3 $t_vref $y_bottom_pin \
    inn metal3 $x_inn $y_bottom_pin \
    sum metal3 $t_sum $y_bottom_pin \
    out metal4 0.2 $y_out_pin \
    ib metal2 0.2 $y_ib_pin \
    phu metal3 $t_phase(phu) [expr {$top_edge - 0.2}] \
    phu_b metal3 $t_phase(phu_b) [expr {$top_edge - 0.2}] \
    phf metal3 $t_phase(phf) [expr {$top_edge - 0.2}] \
    phf_b metal3 $t_phase(phf_b) [expr {$top_edge - 0.2}] \
    rstn metal3 $t_rstn [expr {$top_edge - 0.2}] \
    rstp metal3 $t_rstp [expr {$top_edge - 0.2}] \
    phs metal3 $t_phase(phs) [expr {$top_edge - 0.2}] \
    phs_b metal3 $t_phase(phs_b) [expr {$top_edge - 0.2}] \
    phd metal3 $t_phase(phd) [expr {$top_edge - 0.2}] \
    phd_b metal3 $t_phase(phd_b) [expr {$top_edge - 0.2}] \
    vdd metal1 30.0 $vdd_y \
    vss metal1 30.0 $vss_y]

# ---------------------------------------------------------------- output
finish fcf_core
