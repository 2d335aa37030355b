# Readout channel macro

# Drawing procedures
source [file join [file dirname [info script]] lib draw.tcl]
set leaves {fcf_sink fcf_core fcf_bias fcf_comparator fcf_flip_drive fcf_cascode}

# Copy Magic's messages aside while a leaf is read
namespace eval capture {
    variable text ""
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle data} { variable text; append text $data; return $data }
    namespace export *
    namespace ensemble create
}

# Read each leaf and stop on a cell that already existed
# Magic keeps the first of two cells with one name and only warns, so the macro would carry the
# wrong devices. Leaving here writes no GDS, which fails the make target.
foreach leaf $leaves {
    set capture::text ""
    chan push stdout ::capture
    chan push stderr ::capture
    gds read [file join .. $leaf.gds]
    chan pop stderr
    chan pop stdout
    if {[regexp {cell (\S+) already existed} $capture::text -> cell]} {
        puts "fcf_channel: reading $leaf found cell $cell already read from another leaf, no GDS written"
        quit -noprompt
        exit 1
    }
}

load fcf_channel
box values 0 0 0 0

# Map a point of a placed leaf to macro coordinates
proc at {leaf x y} {
    global place
    lassign $place($leaf) orient tx ty
    switch $orient {
        0   { set p [list $x $y] }
        90  { set p [list $y [expr {-$x}]] }
        180 { set p [list [expr {-$x}] [expr {-$y}]] }
        h   { set p [list [expr {-$x}] $y] }
    }
    return [list [on_grid [expr {[lindex $p 0] + $tx}]] [on_grid [expr {[lindex $p 1] + $ty}]]]
}
proc ax {leaf x y} { lindex [at $leaf $x $y] 0 }
proc ay {leaf x y} { lindex [at $leaf $x $y] 1 }

# Place a leaf with its own origin at (tx, ty)
proc place_leaf {leaf orient tx ty} {
    global place
    set place($leaf) [list $orient $tx $ty]
    box values 0 0 0 0
    getcell $leaf $orient child 0 0 parent [um $tx] [um $ty]
}

# Wires: metal2 runs across, metal3 runs up and down, via2 at each turn
proc across {x1 x2 y} { seg metal2 $x1 $y $x2 $y 0.3 }
proc updown {x y1 y2} { seg metal3 $x $y1 $x $y2 0.3 }
proc turn {x y} { cut 2 $x $y }

# From x on a net's channel track across to its lane, and down the lane to the bottom edge
proc to_lane {net x} {
    global track lane
    turn $x $track($net)
    across $lane($net) $x $track($net)
    turn $lane($net) $track($net)
    updown $lane($net) 0.15 $track($net)
}

# Via from metal3 to metal4, its metal3 landing large enough for area and enclosure
proc via34 {x y} {
    cut 3 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Stacked vias from a metal1 rail to metal4 only
proc stack4 {x y} {
    cut 1 $x $y
    cut 2 $x $y
    via34 $x $y
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Via from metal4 to metal5 with its landings
proc via45 {x y} {
    rect metal4 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Stacked vias from a metal1 rail to metal5
proc stack {x y} {
    stack4 $x $y
    via45 $x $y
}

# Metal4 spur from a metal1 rail at (x, y) up or down to a metal5 strap at y_strap
proc spur {x y y_strap} {
    stack4 $x $y
    seg metal4 $x $y $x $y_strap 0.6
    via45 $x $y_strap
}

# Place the leaves
# The sink lies below the core, mirrored so that its isig pin sits under the core's, with its
# codes facing the channel between them. The cascode and the flip drivers stand right of the core,
# the comparator left of it beside out, and the bias below the comparator.
set core_x 36.8
set core_y 130.2
place_leaf fcf_core 0 $core_x $core_y
set sink_x [expr {$core_x + 112.2 + 50.315}]
place_leaf fcf_sink h $sink_x 0.4
place_leaf fcf_comparator 180 15.5 160.0
place_leaf fcf_bias 90 36.0 115.5
place_leaf fcf_cascode 180 184.085 146.2
place_leaf fcf_flip_drive 90 175.2 197.0

# Outline
set width 199.3
set height 199.5
set core_bottom [expr {$core_y - 2.0}]
set core_top [expr {$core_y + 61.7}]

# Channel tracks between the sink and the core, lowest first
set track(ib_sink) 119.8
set y 120.4
foreach code {bias_fast c3 c2 c1 c0 f3 f2 f1 f0} {
    set track($code) $y
    set y [expr {$y + 0.6}]
}
set track(vcasc) $y
set track(vdump) [expr {$y + 0.6}]
set track(isig) [expr {$core_bottom - 0.6}]
set track(ibias) 120.4
set track(vref) 121.0
set track(ib_ota) 121.6

# Reference lanes down to the bottom edge, between the bias and the sink
set lane(ibias) 67.8
set lane(vref) 68.5
set lane(vdump) 69.2
set lane(vcasc) 69.9

# Join isig
# One metal3 trunk from the sink's pin straight up to the core's, and a metal2 branch to the cascode
set x_isig [ax fcf_core 112.2 0]
updown $x_isig [ay fcf_sink 0 118.41] [ay fcf_core 0 -1.8]
lassign [at fcf_cascode 13.365 17.8] x_casc y_casc
turn $x_isig $track(isig)
across $x_isig $x_casc $track(isig)
seg metal2 $x_casc $track(isig) $x_casc $y_casc 0.3

# Strap inn to sum
# Strap the two pins at the core's edge, and carry the core's vss guard lines round it
set x_inn [ax fcf_core 105.2 0]
set x_sum [ax fcf_core 106.0 0]
rect metal3 [expr {$x_inn - 0.2}] [expr {$core_bottom - 0.4}] [expr {$x_sum + 0.2}] [expr {$core_bottom + 0.4}]
set x_guard_left [ax fcf_core 104.4 0]
set x_guard_right [ax fcf_core 106.8 0]
foreach x [list $x_guard_left $x_guard_right] {
    rect metal3 [expr {$x - 0.2}] [expr {$core_bottom - 1.4}] [expr {$x + 0.2}] $core_bottom
}
rect metal3 [expr {$x_guard_left - 0.2}] [expr {$core_bottom - 1.8}] [expr {$x_guard_right + 0.2}] [expr {$core_bottom - 1.4}]

# Route out
# Metal4 from the core's pin to the left edge, dropping to the comparator's inn on the way
set y_out_line [ay fcf_core 0 31.8]
seg metal4 0.2 $y_out_line $core_x $y_out_line 0.4
lassign [at fcf_comparator 4.6 0.2] x_cmp_inn y_cmp_in
cut 3 $x_cmp_inn $y_out_line
rect metal3 [expr {$x_cmp_inn - 0.2}] $y_cmp_in [expr {$x_cmp_inn + 0.2}] [expr {$y_out_line + 0.3}]

# Route the references
# vref from the core's pin, left to the comparator's inp and right to its lane
set x_vref_core [ax fcf_core 7.2 0]
set x_vref_gap 35.3
set y_vref_top 160.6
updown $x_vref_core $track(vref) [ay fcf_core 0 -1.8]
turn $x_vref_core $track(vref)
across $x_vref_gap $lane(vref) $track(vref)
turn $x_vref_gap $track(vref)
updown $x_vref_gap $track(vref) $y_vref_top
turn $x_vref_gap $y_vref_top
lassign [at fcf_comparator -4.6 0.2] x_cmp_inp
across $x_cmp_inp $x_vref_gap $y_vref_top
turn $x_cmp_inp $y_vref_top
rect metal3 [expr {$x_cmp_inp - 0.2}] $y_cmp_in [expr {$x_cmp_inp + 0.2}] [expr {$y_vref_top + 0.2}]
turn $lane(vref) $track(vref)
updown $lane(vref) 0.15 $track(vref)

# ibias from the bias's pin to its lane
lassign [at fcf_bias -3.3 5.875] x_pin y_pin
turn $x_pin $y_pin
updown $x_pin $y_pin $track(ibias)
to_lane ibias $x_pin

# vdump from the core's pin, across the isig trunk, to its lane
set x_vdump [ax fcf_core 119.7 0]
updown $x_vdump $track(vdump) [ay fcf_core 0 -1.8]
to_lane vdump $x_vdump

# vcasc from the cascode's right edge, down past it and along the channel to its lane
lassign [at fcf_cascode -1.715 10.52] x_pin y_pin
set x_vcasc [expr {$x_pin + 0.8}]
seg metal2 $x_pin $y_pin $x_vcasc $y_pin 0.3
turn $x_vcasc $y_pin
updown $x_vcasc $track(vcasc) $y_pin
to_lane vcasc $x_vcasc

# Route the bias lines
# ib_ota up the gap between the comparator and the core to the core's ib pin
lassign [at fcf_bias -3.3 2.61] x_pin y_pin
set x_ib_ota 36.0
set y_ib [ay fcf_core 0 54.5]
turn $x_pin $y_pin
updown $x_pin $y_pin $track(ib_ota)
turn $x_pin $track(ib_ota)
across $x_ib_ota $x_pin $track(ib_ota)
turn $x_ib_ota $track(ib_ota)
updown $x_ib_ota $track(ib_ota) $y_ib
turn $x_ib_ota $y_ib
across $x_ib_ota [ax fcf_core 0.2 0] $y_ib

# ib_sink along the bottom of the channel to the sink's pin
lassign [at fcf_bias -3.3 26.595] x_pin y_pin
lassign [at fcf_sink 1.4 118.41] x_sink y_sink
turn $x_pin $y_pin
updown $x_pin $y_pin $track(ib_sink)
turn $x_pin $track(ib_sink)
across $x_pin $x_sink $track(ib_sink)
turn $x_sink $track(ib_sink)
updown $x_sink $y_sink $track(ib_sink)

# Route codes and controls
# Codes from the sink's pins up to their tracks and on to the right edge
foreach {code x} {bias_fast 2.6 c3 11.2 c2 21.0 c1 26.5 c0 30.7 f3 34.9 f2 39.1 f1 43.3 f0 47.5} {
    lassign [at fcf_sink $x 118.41] x_pin y_pin
    updown $x_pin $y_pin $track($code)
    turn $x_pin $track($code)
    across $x_pin [expr {$width - 0.15}] $track($code)
    set edge($code) $track($code)
}

# Flip driver inputs from its right edge to the right edge of the macro
foreach {control x} {rst 3.52 flip 4.82 swin 21.72} {
    lassign [at fcf_flip_drive $x 16.45] x_pin y_pin
    turn $x_pin $y_pin
    across $x_pin [expr {$width - 0.15}] $y_pin
    set edge($control) $y_pin
}

# Comparator clock and decision up the left edge, then along the top to the right edge
# dec leaves the comparator's far side, so it passes under the comparator first.
set x_dec 0.4
set x_strobe 1.1
set y_dec [expr {$height - 0.3}]
set y_strobe [expr {$height - 0.9}]
lassign [at fcf_comparator 13.4 41.1] x_pin y_pin
seg metal3 $x_strobe $y_pin $x_pin $y_pin 0.3
updown $x_strobe $y_pin $y_strobe
turn $x_strobe $y_strobe
across $x_strobe [expr {$width - 0.15}] $y_strobe
lassign [at fcf_comparator -17.7 41.1] x_pin y_pin
set y_under [expr {[ay fcf_comparator 0 50.965] - 1.5}]
seg metal3 $x_pin $y_pin $x_vref_gap $y_pin 0.3
updown $x_vref_gap $y_under $y_pin
turn $x_vref_gap $y_under
across $x_dec $x_vref_gap $y_under
turn $x_dec $y_under
updown $x_dec $y_under $y_dec
turn $x_dec $y_dec
across $x_dec [expr {$width - 0.15}] $y_dec
set edge(strobe) $y_strobe
set edge(dec) $y_dec

# Route the phase lines
# Each line leaves the flip drivers' left edge, rises in its own metal3 lane beside the core,
# crosses above the core on metal2 and drops onto the core's pin. The innermost lane serves the
# pin nearest the corner, so no line crosses another.
set phases {phd_b 37.94 126.6 phd 36.64 125.8 phs_b 30.14 125.0 phs 28.84 124.2 phf_b 21.04 123.4 phf 19.74 122.6
    phu_b 13.24 121.8 phu 11.94 121.0 rstp 4.14 70.7 rstn 2.84 69.9}
set x_lane0 [expr {[ax fcf_core 128.585 0] + 0.6}]
set y_lane0 [expr {$core_top + 0.6}]
set y_core_pin [ay fcf_core 0 61.3]
set k 0
foreach {name x_drive x_core} $phases {
    lassign [at fcf_flip_drive $x_drive -1.33] x_out y_out
    set x_pin [ax fcf_core $x_core 0]
    set x_lane [expr {$x_lane0 + 0.7 * $k}]
    set y_lane [expr {$y_lane0 + 0.6 * $k}]
    set line($name) [list $x_out $y_out $x_lane $y_lane $x_pin]
    set length($name) [expr {($x_out - $x_pin) + 2.0 * $y_lane - $y_out - $y_core_pin}]
    incr k
}

# Every first leg dips below its own height, and the shorter line of a pair dips deeper,
# so that the two lines of a pair have one length
set dip_least 0.45
set pairs {phu phu_b phf phf_b phs phs_b phd phd_b rstn rstp}
foreach {a b} $pairs {
    set extra [expr {$length($a) - $length($b)}]
    set dip($a) [expr {$dip_least + max(0.0, -$extra / 2.0)}]
    set dip($b) [expr {$dip_least + max(0.0, $extra / 2.0)}]
}
foreach name [array names line] {
    lassign $line($name) x_out y_out x_lane y_lane x_pin
    set x_a [expr {$x_out - 0.5}]
    set x_b [expr {$x_a - 0.8}]
    set y_d [expr {$y_out - $dip($name)}]
    turn $x_out $y_out
    across $x_a $x_out $y_out
    seg metal2 $x_a $y_out $x_a $y_d 0.3
    across $x_b $x_a $y_d
    seg metal2 $x_b $y_d $x_b $y_out 0.3
    across $x_lane $x_b $y_out
    turn $x_lane $y_out
    updown $x_lane $y_out $y_lane
    turn $x_lane $y_lane
    across $x_pin $x_lane $y_lane
    turn $x_pin $y_lane
    updown $x_pin $y_core_pin $y_lane
    set drawn($name) [expr {$length($name) + 2.0 * $dip($name)}]
}
foreach {a b} $pairs {
    puts [format "fcf_channel: %s %.2f um, %s %.2f um" $a $drawn($a) $b $drawn($b)]
}

# Tie the substrate
# vss tap rings round the comparator and the flip drivers, tied to each leaf's vss rail
lassign [at fcf_comparator 13.8 50.965] cx1 cy1
lassign [at fcf_comparator -18.1 -0.2] cx2 cy2
set ring_comparator [list [expr {$cx1 - 0.8}] [expr {$cy1 - 0.8}] [expr {$cx2 + 0.8}] [expr {$cy2 + 0.8}]]
tap_ring p {*}$ring_comparator {l r}
set y_rail [ay fcf_comparator 0 35.3]
seg metal1 [lindex $ring_comparator 0] $y_rail [ax fcf_comparator 13.115 0] $y_rail 0.23
seg metal1 [ax fcf_comparator -17.415 0] $y_rail [lindex $ring_comparator 2] $y_rail 0.23

lassign [at fcf_flip_drive 39.03 -1.73] fx1 fy1
lassign [at fcf_flip_drive 0.51 16.85] fx2 fy2
set ring_drive [list [expr {$fx1 - 0.8}] [expr {$fy1 - 0.8}] [expr {$fx2 + 0.8}] [expr {$fy2 + 0.8}]]
tap_ring p {*}$ring_drive {b t}
set x_rail [ax fcf_flip_drive 0 15.15]
seg metal1 $x_rail [lindex $ring_drive 1] $x_rail [ay fcf_flip_drive 38.88 0] 0.23
seg metal1 $x_rail [ay fcf_flip_drive 0.66 0] $x_rail [lindex $ring_drive 3] 0.23

# The cascode's guard ring joins the flip drivers' ring
lassign [at fcf_cascode 8.085 -1.8] x_pin y_pin
seg metal2 $x_pin $y_pin $x_pin [lindex $ring_drive 1] 0.3
cut 1 $x_pin [lindex $ring_drive 1]

# Draw the supply straps
# Metal5 straps from edge to edge, none across the core's shield or the bump pad
set strap(vdd_low) [ay fcf_comparator 0 50.7]
set strap(vsss) 120.3
set strap(vss_low) [ay fcf_comparator 0 35.3]
set strap(vdd_top) [ay fcf_core 0 60.8]
set strap(vss_top) [expr {$strap(vdd_top) + 3.8}]
foreach name [array names strap] {
    rect metal5 0 [expr {$strap($name) - 1.0}] $width [expr {$strap($name) + 1.0}]
}

# Comparator rails
foreach x {-14.3 -9.2 9.2} {
    stack [ax fcf_comparator $x 0] $strap(vdd_low)
    stack [ax fcf_comparator $x 0] $strap(vss_low)
}

# Core vdd along its top rail, core vss through a spur past the shield's right end
foreach x {15.0 45.0 85.0 115.0} {
    stack [ax fcf_core $x 0] $strap(vdd_top)
}
lassign [at fcf_core 124.2 0.4] x_spur y_rail
stack $x_spur $y_rail
rect metal5 [expr {$x_spur - 0.8}] $strap(vss_low) [expr {$x_spur + 0.8}] $y_rail

# Bias rails: vdd where the strap crosses, vss through a metal4 spur up to its strap
lassign [at fcf_bias [expr {115.5 - $strap(vdd_low)}] 30.14] x_rail
stack $x_rail $strap(vdd_low)
spur {*}[at fcf_bias 15.5 -0.03] $strap(vss_low)

# Sink rails through metal4 spurs, the sink having no metal4 of its own
spur {*}[at fcf_sink 18.3 110.985] $strap(vss_low)
spur {*}[at fcf_sink 15.3 117.61] $strap(vdd_low)

# Sink vsss on its own strap
lassign [at fcf_sink 118.07 118.41] x_pin y_pin
updown $x_pin $y_pin $strap(vsss)
via34 $x_pin $strap(vsss)
via45 $x_pin $strap(vsss)

# Flip driver vdd on its rail beside the strap, vss through the tap ring's top side
lassign [at fcf_flip_drive 7.0 -0.03] x_rail y_rail
stack $x_rail $y_rail
set x_ring 182.0
set y_ring [lindex $ring_drive 3]
stack $x_ring $y_ring
rect metal5 [expr {$x_ring - 0.8}] $strap(vss_top) [expr {$x_ring + 0.8}] $y_ring

# Join the upper and lower straps near the right edge on metal4
foreach {low high x} [list $strap(vdd_low) $strap(vdd_top) 196.2 $strap(vss_low) $strap(vss_top) 198.2] {
    via45 $x $low
    via45 $x $high
    seg metal4 $x $low $x $high 0.8
}

# Label the ports
# Every port on metal at the edge, in the schematic's order; in is the cascode's bump pad
proc edge_pin {name index layer x y} {
    pin $name $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index
}
lassign [at fcf_cascode 8.085 8.0] x_pad y_pad
box values [um [expr {$x_pad - 10.0}]] [um [expr {$y_pad - 10.0}]] [um [expr {$x_pad + 10.0}]] [um [expr {$y_pad + 10.0}]]
paint metal5
label in c metal5
port make 1
set w [expr {$width - 0.2}]
edge_pin vcasc 2 metal3 $lane(vcasc) 0.2
edge_pin vref 3 metal3 $lane(vref) 0.2
edge_pin vdump 4 metal3 $lane(vdump) 0.2
edge_pin ibias 5 metal3 $lane(ibias) 0.2
edge_pin rst 6 metal2 $w $edge(rst)
edge_pin swin 7 metal2 $w $edge(swin)
edge_pin flip 8 metal2 $w $edge(flip)
edge_pin strobe 9 metal2 $w $edge(strobe)
set index 10
foreach code {bias_fast c0 c1 c2 c3 f0 f1 f2 f3} {
    edge_pin $code $index metal2 $w $edge($code)
    incr index
}
edge_pin out 19 metal4 0.2 $y_out_line
edge_pin dec 20 metal2 $w $edge(dec)
pin vdd metal5 0 [expr {$strap(vdd_top) - 1.0}] 1.6 [expr {$strap(vdd_top) + 1.0}] 21
pin vss metal5 0 [expr {$strap(vss_low) - 1.0}] 1.6 [expr {$strap(vss_low) + 1.0}] 22
pin vsss metal5 0 [expr {$strap(vsss) - 1.0}] 1.6 [expr {$strap(vsss) + 1.0}] 23

# Write GDS and LEF
select top cell
gds write fcf_channel.gds
lef write fcf_channel.lef -hide
quit -noprompt
