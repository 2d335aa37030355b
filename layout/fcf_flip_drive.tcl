# Flip drive layout

# Gate sizes: nfet and pfet width (um), length 0.15, as in the schematic
set size(small) {0.65 1.3}
set size(drive) {2 4}
set size(nor) {0.65 2.6}

# Gates left to right: type, name, inputs, output
# The reset drivers come first, then each phase generator in the core's pin order. A generator
# half runs from its NOR through the delay pair to its two drivers, so every complementary pair
# leaves from two neighbouring driver columns, each feeding one column to its left.
proc generator_half {prefix in side} {
    upvar ph$side ph ph${side}_b ph_b
    set other [expr {1 - $side}]
    set nor_in [expr {$side == 0 ? $in : "${prefix}_in_b"}]
    return [list \
        nor nor ${prefix}_nor$side [list $nor_in ${prefix}_late$other] ${prefix}_raw$side \
        inv small ${prefix}_dly${side}b ${prefix}_mid$side ${prefix}_late$side \
        inv small ${prefix}_dly${side}a $ph ${prefix}_mid$side \
        inv drive ${prefix}_drv$side $ph_b $ph \
        inv drive ${prefix}_drv${side}b ${prefix}_raw$side $ph_b]
}
set gates {
    inv drive rst_buf rstp rstn
    inv drive rst_inv rst rstp
}
foreach {prefix in ph0 ph0_b ph1 ph1_b order} {
    flip flip phu phu_b phf phf_b {0 1}
    swin swin phd phd_b phs phs_b {1 0}
} {
    lappend gates inv small ${prefix}_inv_in $in ${prefix}_in_b
    foreach side $order {
        lappend gates {*}[generator_half $prefix $in $side]
    }
}

# Outputs that leave at the bottom edge once the leaf is turned over, inputs at the top edge
set outputs {rstn rstp phu phu_b phf phf_b phs phs_b phd phd_b}
set inputs {flip swin rst}

# Column pitch, and the output wire's offset right of the drain stripe (um)
set pitch 1.3
set out_offset 0.4

# Drawing procedures
source [file join [file dirname [info script]] lib draw.tcl]

# Move a placed device and its recorded geometry
proc move_device {name dx dy} {
    global dev
    select cell $name
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]] }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]] }
    set xs {}
    foreach x $dev($name,sd) { lappend xs [expr {$x + $dx}] }
    set dev($name,sd) $xs
    set pads {}
    foreach p $dev($name,pads) {
        lassign $p px py ph
        lappend pads [list [expr {$px + $dx}] [expr {$py + $dy}] $ph]
    }
    set dev($name,pads) $pads
    set dev($name,lo) [expr {$dev($name,lo) + $dy}]
    set dev($name,hi) [expr {$dev($name,hi) + $dy}]
    lassign $dev($name,box) a b c d
    set dev($name,box) [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# Pack the nets between gates onto channel tracks, left to right, from each net's wire ends
# Returns the track of each net and the number of tracks.
proc pack_tracks {net_xs inputs} {
    set ends {}
    set net_track [dict create]
    set nets [lsort -command [list apply {{net_xs a b} {
        expr {[tcl::mathfunc::min {*}[dict get $net_xs $a]] < [tcl::mathfunc::min {*}[dict get $net_xs $b]] ? -1 : 1}
    }} $net_xs] [dict keys $net_xs]]
    foreach net $nets {
        set xs [dict get $net_xs $net]
        if {[llength $xs] < 2 && $net ni $inputs} { continue }
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $left - 0.8} { incr track }
        if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
        dict set net_track $net $track
    }
    return [list $net_track [llength $ends]]
}

load fcf_flip_drive
box values 0 0 0 0

# ---------------------------------------------------------------- devices
# One column a gate input: nfet below with its pad on top, pfet above with its pad below
set row_n 2.0
set row_p 12.0
set columns {}
set x0 2.0
foreach {type kind name in out} $gates {
    lassign $size($kind) wn wp
    if {$type eq "nor"} { set column_ins $in } else { set column_ins [list $in] }
    set k 0
    foreach input $column_ins {
        set n ${name}_n$k
        set p ${name}_p$k
        set s0 [expr {$x0 + $pitch * [llength $columns]}]
        mos $n nfet_01v8 [list $wn 0.15 1] $s0 $row_n {topc 1 botc 0}
        move_device $n [expr {$s0 - [sx $n 0]}] 0
        mos $p pfet_01v8 [list $wp 0.15 1] $s0 $row_p {topc 0 botc 1}
        move_device $p [expr {$s0 - [sx $p 0]}] 0
        lappend columns [list $type $name $k $n $p $input $out]
        incr k
    }
}

# Rings: substrate round the nfets, well round the pfets, the channel between them
set ys_n {}
set pads_n {}
set ys_p {}
set xs {}
foreach column $columns {
    lassign $column - - - n p
    lappend ys_n [lindex [bbox $n] 1] [lindex [bbox $n] 3]
    lappend pads_n [lindex [pad $n 0] 1]
    lappend ys_p [lindex [bbox $p] 1] [lindex [bbox $p] 3]
    lappend xs [lindex [bbox $n] 0] [lindex [bbox $p] 0] [lindex [bbox $n] 2] [lindex [bbox $p] 2]
}
set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.9}]
set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.9}]
set nfet_ring [list $x1 [expr {[tcl::mathfunc::min {*}$ys_n] - 0.9}] $x2 [expr {[tcl::mathfunc::max {*}$ys_n] + 0.9}]]

# Size the channel for its tracks: four fit in 2.4 um, and each more needs 0.6 um
set net_xs [dict create]
foreach column $columns {
    lassign $column type name k n p input out
    dict lappend net_xs $input [lindex [pad $n 0] 0]
    dict lappend net_xs $out [expr {[sx $n 1] + $out_offset}]
}
lassign [pack_tracks $net_xs $inputs] - track_count
set channel [expr {2.4 + max(0, $track_count - 4) * 0.6}]
set p_bottom [expr {[lindex $nfet_ring 3] + $channel + 0.9}]
set dy [expr {$p_bottom - [tcl::mathfunc::min {*}$ys_p]}]
foreach column $columns {
    move_device [lindex $column 4] 0 $dy
}
set pfet_ring [list $x1 [expr {$p_bottom - 0.9}] $x2 [expr {[tcl::mathfunc::max {*}$ys_p] + $dy + 0.9}]]
tap_ring p {*}$nfet_ring {b}
tap_ring n {*}$pfet_ring {t}
lassign $nfet_ring - y_vss
lassign $pfet_ring - - - y_vdd

# ---------------------------------------------------------------- gates
# Sources to the rails, gate pads joined, drains out on a wire right of the stripes
set pins [dict create]
set stubs [dict create]
set drain_wire [dict create]
foreach column $columns {
    lassign $column type name k n p input out
    set x_gate [lindex [pad $n 0] 0]
    set x_out [expr {[sx $n 1] + $out_offset}]
    seg metal1 [sx $n 0] $dev($n,lo) [sx $n 0] $y_vss 0.23
    if {!($type eq "nor" && $k == 1)} {
        seg metal1 [sx $p 0] $dev($p,hi) [sx $p 0] $y_vdd 0.23
    }
    seg metal1 $x_gate [lindex [pad $n 0] 1] $x_gate [lindex [pad $p 0] 1] 0.23
    dict lappend pins $input $x_gate

    # Drain of the nfet out to its wire
    set y_n_drain [expr {$dev($n,hi) - 0.115}]
    seg metal1 [sx $n 1] $y_n_drain $x_out $y_n_drain 0.23
    if {$type eq "nor" && $k == 0} {
        # Series pfets of a NOR: the first pfet's drain joins the second's source over the top
        set y_mid [expr {$dev($p,hi) + 0.4}]
        set first_half [list $p $y_mid $x_out $y_n_drain]
    } elseif {$type eq "nor"} {
        lassign $first_half p_first y_mid x_stub y_stub
        seg metal1 [sx $p_first 1] $dev($p_first,hi) [sx $p_first 1] $y_mid 0.23
        seg metal1 [sx $p_first 1] $y_mid [sx $p 0] $y_mid 0.23
        seg metal1 [sx $p 0] $dev($p,hi) [sx $p 0] $y_mid 0.23
        dict lappend stubs $out [list $x_stub $y_stub]
    }
    if {$type eq "inv" || $k == 1} {
        set y_p_drain [expr {$dev($p,lo) + 0.115}]
        seg metal1 [sx $p 1] $y_p_drain $x_out $y_p_drain 0.23
        seg metal1 $x_out $y_n_drain $x_out $y_p_drain 0.23
        dict lappend pins $out $x_out
        dict set drain_wire $out $x_out
    }
}

# ---------------------------------------------------------------- channel
# Nets between gates on metal2 tracks, packed left to right; output risers start on their own row
set y_channel_low [expr {[tcl::mathfunc::max {*}$pads_n] + 0.6}]
set y_risers [expr {[lindex $pfet_ring 1] - 0.4}]
set track_pitch 0.6
set net_xs [dict create]
dict for {net xs} $pins {
    if {[dict exists $stubs $net]} {
        foreach stub [dict get $stubs $net] { lappend xs [lindex $stub 0] }
    }
    dict set net_xs $net $xs
}
lassign [pack_tracks $net_xs $inputs] tracks track_count
set net_track [dict create]
dict for {net track} $tracks {
    set xs [dict get $net_xs $net]
    set y [expr {$y_channel_low + $track * $track_pitch}]
    dict set net_track $net $y
    foreach x $xs { cut 1 $x $y }
    seg metal2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    if {[dict exists $stubs $net]} {
        foreach stub [dict get $stubs $net] {
            lassign $stub xs_stub ys_stub
            seg metal1 $xs_stub $ys_stub $xs_stub $y 0.23
        }
    }
}
puts "fcf_flip_drive: $track_count channel tracks"

# ---------------------------------------------------------------- ports
set y_top [expr {$y_vdd + 1.5}]
set y_bottom [expr {$y_vss - 1.5}]
set index 0
foreach net $inputs {
    set x [tcl::mathfunc::min {*}[dict get $pins $net]]
    set y [dict get $net_track $net]
    cut 2 $x $y
    trunk $x $y_bottom $y
    pin $net metal3 [expr {$x - 0.2}] $y_bottom [expr {$x + 0.2}] [expr {$y_bottom + 0.4}] [incr index]
}

# Every output rises from the same row to the edge, so the lines of each pair are equal
foreach net $outputs {
    set x [dict get $drain_wire $net]
    drop $x $y_risers
    trunk $x $y_risers $y_top
    pin $net metal3 [expr {$x - 0.2}] [expr {$y_top - 0.4}] [expr {$x + 0.2}] $y_top [incr index]
}
pin vdd metal1 [expr {$x1 + 1.0}] [expr {$y_vdd - 0.115}] [expr {$x1 + 1.4}] [expr {$y_vdd + 0.115}] [incr index]
pin vss metal1 [expr {$x1 + 1.0}] [expr {$y_vss - 0.115}] [expr {$x1 + 1.4}] [expr {$y_vss + 0.115}] [incr index]

# ---------------------------------------------------------------- orientation
# Turn the leaf upside down, so the outputs face the core's phase pins below it in the macro
turn_upside_down fcf_flip_drive

# ---------------------------------------------------------------- output
finish fcf_flip_drive
