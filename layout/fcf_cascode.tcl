# Input cascode layout

# Cascode size: total width, length, fingers (um), as in the schematic
set cascode {96 0.18 8}

# Drawing procedures
source [file join [file dirname [info script]] lib draw.tcl]

load fcf_cascode
box values 0 0 0 0

# Place the pfet, its first metal on in near the bottom and on isig near the top
# Full-length stripes side by side would couple in to isig with 8 fF more, which adds to the sensor's capacitance.
mos cascode pfet_01v8 $cascode 2.0 8.0 {topc 1 botc 0 viadrn +30 viasrc -30}
lassign [bbox cascode] bx1 by1 bx2 by2

# Tap the well to in, with a substrate guard ring round it
set ring [list [expr {$bx1 - 0.9}] [expr {$by1 - 0.9}] [expr {$bx2 + 0.9}] [expr {$by2 + 0.9}]]
tap_ring n {*}$ring {l r}
lassign $ring rx1 ry1 rx2 ry2
set guard [list [expr {$rx1 - 1.0}] [expr {$ry1 - 1.0}] [expr {$rx2 + 1.0}] [expr {$ry2 + 1.0}]]
tap_ring p {*}$guard {}

# Join in on the even stripes, a wide metal2 bus out to the left
set stripes_in {0 2 4 6 8}
set stripes_isig {1 3 5 7}
set y_in_low [sy cascode 0.08]
set y_in_high [sy cascode 0.22]
strap cascode $stripes_in $y_in_low $rx1 $rx2
strap cascode $stripes_in $y_in_high $rx1 $rx2
foreach x [list $rx1 $rx2] {
    cut 1 $x $y_in_low
    cut 1 $x $y_in_high
}
set x_left [expr {[lindex $guard 0] - 1.0}]
rect metal2 $x_left [expr {$y_in_low - 0.185}] $rx2 [expr {$y_in_high + 0.185}]

# Join isig on the odd stripes, out to the right
set y_isig_low [sy cascode 0.78]
set y_isig_high [sy cascode 0.92]
strap cascode $stripes_isig $y_isig_low
strap cascode $stripes_isig $y_isig_high
set x_right [expr {[lindex $guard 2] + 1.0}]
rect metal2 [sx cascode 1] [expr {$y_isig_low - 0.185}] $x_right [expr {$y_isig_high + 0.185}]

# Join both rows of gate pads round the left side, because the generator staggers them
set y_gate [gate_bar cascode {1 3 5 7}]
set y_gate_low [gate_bar cascode {0 2 4 6}]
set x_loop [expr {$bx1 - 0.3}]
seg metal1 $x_loop $y_gate_low [lindex [pad cascode 0] 0] $y_gate_low 0.23
seg metal1 $x_loop $y_gate [lindex [pad cascode 1] 0] $y_gate 0.23
seg metal1 $x_loop $y_gate_low $x_loop $y_gate 0.23

# Take vcasc out over the top of the rings
set x_gate [lindex [pad cascode 3] 0]
set y_top [expr {[lindex $guard 3] + 1.0}]
set y_via [expr {$ry2 - 0.5}]
seg metal1 $x_gate $y_gate $x_gate $y_via 0.23
cut 1 $x_gate $y_via
seg metal2 $x_gate $y_via $x_gate $y_top

# Ports
set h 0.2
pin in metal2 $x_left [expr {$y_in_low - 0.185}] [expr {$x_left + 1.0}] [expr {$y_in_high + 0.185}] 1
pin isig metal2 [expr {$x_right - 1.0}] [expr {$y_isig_low - 0.185}] $x_right [expr {$y_isig_high + 0.185}] 2
pin vcasc metal2 [expr {$x_gate - $h}] [expr {$y_top - 2 * $h}] [expr {$x_gate + $h}] $y_top 3

# Output
finish fcf_cascode
