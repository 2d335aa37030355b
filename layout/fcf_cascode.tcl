# Input cascode layout

# Cascode size: total width, length, fingers (um), as in the schematic
set cascode {84 0.18 24}

# Drawing procedures
source [file join [file dirname [info script]] lib draw.tcl]

# Draw an n tap bar on its centre line, with first metal along it
proc tap_bar {x y1 y2} {
    set h 0.085
    rect nsd [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
    rect nsc [expr {$x - $h}] [expr {$y1 + 0.06}] [expr {$x + $h}] [expr {$y2 - 0.06}]
    seg locali $x $y1 $x $y2 0.17
    rect viali [expr {$x - $h}] [expr {$y1 + 0.06}] [expr {$x + $h}] [expr {$y2 - 0.06}]
    seg metal1 $x $y1 $x $y2 0.23
}

load fcf_cascode
box values 0 0 0 0

# Place the pfet, its first metal on in at the bottom of the stripes and on isig at the top
# The diffusion contacts cover only the middle fifth of each stripe, and the first metal of in and isig
# stays at opposite ends, because full-length stripes side by side couple in to isig by 3 fF more.
set coverage 0.2
mos cascode pfet_01v8 $cascode 2.0 8.0 [list topc 1 botc 0 diffcov [expr {round($coverage * 100)}] viadrn +45 viasrc -45]
set y_mid [expr {($dev(cascode,lo) + $dev(cascode,hi)) / 2.0}]
set stripe [expr {($dev(cascode,hi) - $dev(cascode,lo)) / $coverage}]
lassign [bbox cascode] bx1 by1 bx2 by2
set fingers [lindex $cascode 2]
set stripes_in {}
set stripes_isig {}
for {set k 0} {$k <= $fingers} {incr k} {
    if {$k % 2 == 0} { lappend stripes_in $k } else { lappend stripes_isig $k }
}

# Tap the well to in with a bar at each end of the row
# Every square um of n-well adds 0.12 fF to in, so the well only just covers the bars and the device's own well.
set x_tap_left [expr {[sx cascode 0] - 0.6}]
set x_tap_right [expr {[sx cascode $fingers] + 0.6}]
set y_tap_low [expr {$y_mid - $stripe / 2.0 + 0.1}]
set y_tap_high [expr {$y_mid + $stripe / 2.0 - 0.1}]
tap_bar $x_tap_left $y_tap_low $y_tap_high
tap_bar $x_tap_right $y_tap_low $y_tap_high
rect nwell [expr {$x_tap_left - 0.265}] $by1 [expr {$x_tap_right + 0.265}] $by2

# Ring the well with a substrate guard ring on vss, first metal on every side
set guard [list [expr {$x_tap_left - 1.3}] [expr {$by1 - 1.2}] [expr {$x_tap_right + 1.3}] [expr {$by2 + 1.2}]]
tap_ring p {*}$guard {l r b t}
lassign $guard gx1 gy1 gx2 gy2

# Join in on the even stripes and both tap bars
set y_in [on_grid [expr {$y_mid - 0.3 * $stripe}]]
strap cascode $stripes_in $y_in $x_tap_left $x_tap_right
cut 1 $x_tap_left $y_in
cut 1 $x_tap_right $y_in

# Join isig on the odd stripes
set y_isig [on_grid [expr {$y_mid + 0.3 * $stripe}]]
strap cascode $stripes_isig $y_isig
set x_isig [sx cascode [expr {$fingers - 1}]]

# Join both rows of gate pads round the right end, beyond the tap bar
set y_gate_low [gate_bar cascode [lsearch -all -inline -not $stripes_in $fingers]]
set y_gate [gate_bar cascode $stripes_isig]
set x_loop [expr {$x_tap_right + 0.55}]
seg metal1 [lindex [pad cascode [expr {$fingers - 2}]] 0] $y_gate_low $x_loop $y_gate_low 0.23
seg metal1 [lindex [pad cascode [expr {$fingers - 1}]] 0] $y_gate $x_loop $y_gate 0.23
seg metal1 $x_loop $y_gate_low $x_loop $y_gate 0.23

# Take vcasc up off the top gate row
set x_gate [lindex [pad cascode 1] 0]
set y_vcasc [expr {$y_gate + 0.45}]
riser $x_gate $y_gate $y_vcasc

# Stack vias from the in strap up to the bump pad in the middle of the row
set x_stack [sx cascode [expr {$fingers / 4 * 2}]]
lift $x_stack $y_in
rect via4 [expr {$x_stack - 0.59}] [expr {$y_in - 0.59}] [expr {$x_stack + 0.59}] [expr {$y_in + 0.59}]

# Bump pad on metal5, centred on the well
set pad_size 20.0
set x_pad [expr {($x_tap_left + $x_tap_right) / 2.0}]
set y_pad [expr {($by1 + $by2) / 2.0}]
set px1 [expr {$x_pad - $pad_size / 2.0}]
set py1 [expr {$y_pad - $pad_size / 2.0}]
set px2 [expr {$x_pad + $pad_size / 2.0}]
set py2 [expr {$y_pad + $pad_size / 2.0}]

# Run isig to the top edge, vcasc to the left edge and vss from the guard ring to the bottom edge
seg metal2 $x_isig $y_isig $x_isig [expr {$py2 - 0.185}]
seg metal2 $x_gate $y_vcasc [expr {$px1 + 0.185}] $y_vcasc
set x_vss [expr {($gx1 + $gx2) / 2.0}]
cut 1 $x_vss $gy1
seg metal2 $x_vss $gy1 $x_vss [expr {$py1 + 0.185}]

# Ports
set h 0.2
pin in metal5 $px1 $py1 $px2 $py2 1
pin isig metal2 [expr {$x_isig - 0.185}] [expr {$py2 - 2 * $h}] [expr {$x_isig + 0.185}] $py2 2
pin vcasc metal2 $px1 [expr {$y_vcasc - 0.185}] [expr {$px1 + 2 * $h}] [expr {$y_vcasc + 0.185}] 3
pin vss metal2 [expr {$x_vss - 0.185}] $py1 [expr {$x_vss + 0.185}] [expr {$py1 + 2 * $h}] 4

# Output
finish fcf_cascode
