# Layout drawing procedures

# Coordinates are in um on the 5 nm grid

proc on_grid {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { return "[format %.3f [on_grid $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a straight wire between two centre points, ends extended by half its width
proc seg {layer x1 y1 x2 y2 {w 0.37}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Draw a via (1: m1-m2, 2: m2-m3, 3: m3-m4) centred on a point, with square landings
proc cut {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set pads [dict get {1 {metal1 0.26 0.32 metal2 0.26 0.32} 2 {metal2 0.37 0.37 metal3 0.37 0.37} 3 {metal3 0.37 0.37 metal4 0.37 0.37}} $level]
    foreach {layer w h} $pads {
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    set h [expr {$size / 2.0}]
    rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Read the rectangles of a generated cell from its .mag file
proc read_cell {def} {
    set file [open $def.mag]
    set layer ""
    set shapes [dict create]
    set bbox {1e9 1e9 -1e9 -1e9}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set r [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
            dict lappend shapes $layer $r
            if {$layer ne "checkpaint"} {
                lassign $bbox x1 y1 x2 y2
                set bbox [list [expr {min($x1, [lindex $r 0])}] [expr {min($y1, [lindex $r 1])}] \
                    [expr {max($x2, [lindex $r 2])}] [expr {max($y2, [lindex $r 3])}]]
            }
        }
    }
    close $file
    dict set shapes bbox $bbox
    return $shapes
}

# Generate a kit device as a subcell at the origin and read back its rectangles
# The generator names a cell by a short hash of its parameters, and a later device whose hash
# collides would be drawn into this one's cell, so each device gets a cell of its own at once.
# The cell carries the leaf's name too, because a macro that reads two leaves keeps only the
# first of two cells with one name.
proc generate {device name args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set def [cellname list window]_$name
    cellname rename [instance list celldef $name] $def
    writeall force $def
    return [read_cell $def]
}

# Place a generated cell so that its own origin lands on (x, y)
proc place_origin {name shapes x y} {
    lassign [dict get $shapes bbox] x1 y1
    select cell $name
    move to [um [expr {$x + $x1}]] [um [expr {$y + $y1}]]
}

# Place a transistor: bbox left edge at x, diffusion contacts centred on y
proc mos {name model size x y {contacts {topc 1 botc 0}}} {
    global dev
    lassign $size w l nf
    set shapes [generate sky130_fd_pr__$model $name w [expr {$w / double($nf)}] l $l nf $nf \
        guard 0 {*}$contacts]
    set layer [expr {[string match n* $model] ? "ndiffc" : "pdiffc"}]
    set stripes [lsort -real -index 0 [dict get $shapes $layer]]
    lassign [lindex $stripes 0] - cy1 - cy2
    lassign [dict get $shapes bbox] bx1 by1 bx2 by2
    set ox [on_grid [expr {$x - $bx1}]]
    set oy [on_grid [expr {$y - ($cy1 + $cy2) / 2.0}]]
    place_origin $name $shapes $ox $oy
    set dev($name,sd) {}
    foreach r $stripes {
        lappend dev($name,sd) [expr {$ox + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set dev($name,lo) [expr {$oy + $cy1}]
    set dev($name,hi) [expr {$oy + $cy2}]
    set dev($name,pads) {}
    foreach r [lsort -real -index 0 [dict get $shapes polycont]] {
        lassign $r px1 py1 px2 py2
        lappend dev($name,pads) [list [expr {$ox + ($px1 + $px2) / 2.0}] [expr {$oy + ($py1 + $py2) / 2.0}] \
            [expr {($px2 - $px1) / 2.0 + 0.06}]]
    }
    set dev($name,box) [list [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]]
    return [expr {$ox + $bx2}]
}

# Move a placed device and its recorded geometry
proc shift {name dx} {
    global dev
    select cell $name
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    set xs {}
    foreach x $dev($name,sd) { lappend xs [expr {$x + $dx}] }
    set dev($name,sd) $xs
    set pads {}
    foreach p $dev($name,pads) { lappend pads [list [expr {[lindex $p 0] + $dx}] {*}[lrange $p 1 end]] }
    set dev($name,pads) $pads
    lassign $dev($name,box) a b c d
    set dev($name,box) [list [expr {$a + $dx}] $b [expr {$c + $dx}] $d]
}

# Stripe position, height at a fraction of the stripe, finger pad
proc sx {name k} { global dev; lindex $dev($name,sd) $k }
proc sy {name frac} {
    global dev
    on_grid [expr {$dev($name,lo) + $frac * ($dev($name,hi) - $dev($name,lo))}]
}
proc pad {name k} { global dev; lindex $dev($name,pads) $k }
proc bbox {name} { global dev; return $dev($name,box) }

# Join stripes on metal2 at height y through vias; the wire may run on to x_from and x_to
proc strap {name stripes y {x_from {}} {x_to {}}} {
    set xs {}
    foreach k $stripes {
        set x [sx $name $k]
        cut 1 $x $y
        lappend xs $x
    }
    if {$x_from ne ""} { lappend xs $x_from }
    if {$x_to ne ""} { lappend xs $x_to }
    seg metal2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Join finger pads on metal1, returns the pad row height
proc gate_bar {name fingers} {
    set xs {}
    foreach k $fingers {
        lassign [pad $name $k] x y h
        lappend xs [expr {$x - $h}] [expr {$x + $h}]
    }
    rect metal1 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.115}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.115}]
    return $y
}

# Metal1 riser from a point to height y, ending in a via to metal2
proc riser {x y1 y2} {
    seg metal1 $x $y1 $x $y2 0.23
    cut 1 $x $y2
}

# Join the gates of a cascode pair and run them on metal2 to the trunk of their bias
proc cascode_gates {first second last bias trunk rise} {
    set y_gate [gate_bar $first [list 0 $last]]
    gate_bar $second [list 0 $last]
    seg metal1 [lindex [pad $first 0] 0] $y_gate [lindex [pad $second $last] 0] $y_gate 0.23
    set y_line [expr {$y_gate + $rise}]
    set x_gate [expr {([lindex [pad $first $last] 0] + [lindex [pad $second 0] 0]) / 2.0}]
    riser $x_gate $y_gate $y_line
    riser $trunk [lindex [pad $bias 0] 1] $y_line
    cut 2 $trunk $y_line
    seg metal2 $trunk $y_line $x_gate $y_line
    return $y_line
}

# Tap ring on its centre line, with metal1 along the listed sides (l r b t)
proc tap_ring {type x1 y1 x2 y2 {sides {l r}}} {
    set h 0.085
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cont [expr {$type eq "p" ? "psc" : "nsc"}]
    foreach y [list $y1 $y2] {
        rect $diff [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
        rect $cont [expr {$x1 + 0.395}] [expr {$y - $h}] [expr {$x2 - 0.395}] [expr {$y + $h}]
    }
    foreach x [list $x1 $x2] {
        rect $diff [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        rect $cont [expr {$x - $h}] [expr {$y1 + 0.395}] [expr {$x + $h}] [expr {$y2 - 0.395}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        seg locali $a $b $c $d 0.17
    }
    foreach side $sides {
        switch $side {
            l { set box [list $x1 $y1 $x1 $y2] }
            r { set box [list $x2 $y1 $x2 $y2] }
            b { set box [list $x1 $y1 $x2 $y1] }
            t { set box [list $x1 $y2 $x2 $y2] }
        }
        lassign $box a b c d
        if {$a == $c} {
            rect viali [expr {$a - $h}] [expr {$b + 0.395}] [expr {$a + $h}] [expr {$d - 0.395}]
        } else {
            rect viali [expr {$a + 0.395}] [expr {$b - $h}] [expr {$c - 0.395}] [expr {$b + $h}]
        }
        seg metal1 $a $b $c $d 0.23
    }
    if {$type eq "n"} {
        rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    }
}

# Label a port on a metal rectangle
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}


# Stacked vias from metal1 to metal3, with a metal2 landing
proc drop {x y} {
    cut 1 $x $y
    cut 2 $x $y
    seg metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y
}

# Stacked vias from metal2 to metal4, with a metal3 landing
proc lift {x y} {
    cut 2 $x $y
    cut 3 $x $y
    seg metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y 0.4
}

# Vertical metal3 trunk
proc trunk {x y1 y2} { seg metal3 $x $y1 $x $y2 0.4 }

# Tie a dummy's stripes and gate down to a metal2 line at height y
proc tie_dummy {name y} {
    global dev
    foreach k {0 1} {
        set x [sx $name $k]
        seg metal1 $x $dev($name,lo) $x $y 0.23
        cut 1 $x $y
    }
    lassign [pad $name 0] px py
    set x [sx $name 0]
    seg metal1 $x $dev($name,hi) $x $py 0.23
    seg metal1 $x $py $px $py 0.23
}

# Join a device's drain stripe up to its own gate pad row
proc diode {name k} {
    global dev
    lassign [pad $name 0] px py
    set x [sx $name $k]
    seg metal1 $x $dev($name,hi) $x $py 0.23
    seg metal1 $x $py $px $py 0.23
}

# Alternating gate pads of a short two-finger device, joined round one side (l or r)
proc pad_loop {name side} {
    lassign [pad $name 0] x0 y0
    lassign [pad $name 1] x1 y1
    if {$side eq "l"} {
        set x [expr {[sx $name 0] - 0.5}]
    } else {
        set x [expr {[sx $name 2] + 0.5}]
    }
    seg metal1 $x0 $y0 $x $y0 0.23
    seg metal1 $x1 $y1 $x $y1 0.23
    seg metal1 $x $y0 $x $y1 0.23
    return $x
}

# Label ports centred on points, numbered in order, from a list of name, layer, x and y
proc pins_at {ports} {
    set index 0
    foreach {name layer x y} $ports {
        incr index
        set h [expr {$layer eq "metal1" ? 0.115 : 0.2}]
        pin $name $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $index
    }
}

# Turn the whole cell upside down, devices with it
# Each device is added to the selection by name, because select area leaves out subcells drawn in this session.
proc turn_upside_down {cell} {
    select top cell
    select area
    foreach instance [cellname list childinst $cell] {
        select more cell $instance
    }
    puts "$cell: turning [llength [lindex [what -list] 2]] devices upside down"
    upsidedown
}

# Save the top cell, write its GDS and leave Magic
proc finish {cell} {
    select top cell
    save $cell
    writeall force
    gds write $cell.gds
    quit -noprompt
}
