# Bias mirror layout

# Sizes: total width, length, fingers (um), as in the schematic
set nfet_unit {4 8 1}
set mirror {200 3 20}
set mirror_dummy {10 3 1}
set cascode_half {40 2 8}
set cascode_whole {80 2 16}
set cascode_dummy {5 2 1}
set cascode_bias {1 1 1}

# Drawing procedures
source [file join [file dirname [info script]] lib draw.tcl]

load fcf_bias
box values 0 0 0 0

# ---------------------------------------------------------------- nfet mirror
# One unit a device, centred on the cascode feed: dummy O P R K R P O dummy
set row_n 3.0
set units {dummy_left ota_copy_left pfet_feed_left reference_left cascode_feed \
    reference_right pfet_feed_right ota_copy_right dummy_right}
set x 2.0
foreach name $units {
    set x [expr {[mos $name nfet_01v8 $nfet_unit $x $row_n] + 0.6}]
}
lassign [bbox dummy_left] n_x1 n_y1
lassign [bbox dummy_right] - - n_x2 n_y2
set nfet_ring [list [expr {$n_x1 - 0.9}] [expr {$n_y1 - 0.9}] [expr {$n_x2 + 0.9}] [expr {$n_y2 + 0.9}]]
tap_ring p {*}$nfet_ring {l r b}
lassign $nfet_ring nr_x1 nr_y1 nr_x2 nr_y2

# ---------------------------------------------------------------- pfet mirror
# Pairs of fingers round each drain stripe as A B B A A B B A A B (A mirror_in, B mirror_out), a dummy at each end
set row_m [expr {$nr_y2 + 1.2 + 0.9 + 5.6}]
set x [expr {[mos mirror_dummy_left pfet_01v8 $mirror_dummy 2.0 $row_m] + 0.6}]
set x [expr {[mos mirror pfet_01v8 $mirror $x $row_m] + 0.6}]
mos mirror_dummy_right pfet_01v8 $mirror_dummy $x $row_m
set pairs {a b b a a b b a a b}

# ---------------------------------------------------------------- cascodes
# The cascode_in halves round a centre dummy, dummies at the ends, the bias pfet last
lassign [bbox mirror] - - - m_y2
set row_c [expr {$m_y2 + 2.4 + 2.8}]
set x 2.0
foreach {name size} [list cascode_dummy_left $cascode_dummy cascode_in_left $cascode_half \
    cascode_dummy_centre $cascode_whole cascode_in_right $cascode_half cascode_dummy_right $cascode_dummy \
    cascode_bias $cascode_bias] {
    set x [expr {[mos $name pfet_01v8 $size $x $row_c] + 0.6}]
}

# One well ring round both pfet rows
lassign [bbox mirror_dummy_left] p_x1 p_y1
lassign [bbox cascode_in_left] - - - p_y2
set p_x2 [expr {max([lindex [bbox mirror_dummy_right] 2], [lindex [bbox cascode_bias] 2])}]
set pfet_ring [list [expr {$p_x1 - 0.9}] [expr {$p_y1 - 0.9}] [expr {$p_x2 + 0.9}] [expr {$p_y2 + 2.4}]]
tap_ring n {*}$pfet_ring {l r t}
lassign $pfet_ring pr_x1 pr_y1 pr_x2 pr_y2

# Trunks of the mirror nets on metal3 left of the rings, ports at the left edge
set t_mirror_gate [expr {$nr_x1 - 1.0}]
set t_cascode_gate [expr {$nr_x1 - 1.8}]
set t_reference_drain [expr {$nr_x1 - 2.6}]
set t_output_drain [expr {$nr_x1 - 3.4}]
set x_port [expr {$nr_x1 - 4.6}]

# ---------------------------------------------------------------- nfet mirror wiring
# Sources and dummies to the ring
set y_vss [sy reference_left 0.15]
foreach name $units {
    if {[string match dummy* $name]} {
        tie_dummy $name $y_vss
    } else {
        strap $name {0} $y_vss
    }
}
seg metal2 $nr_x1 $y_vss $nr_x2 $y_vss
cut 1 $nr_x1 $y_vss
cut 1 $nr_x2 $y_vss

# Drains: ib_ota out to its port, mirror_gate and cascode_gate to their trunks
set y_ib_ota [sy reference_left 0.4]
set y_n_mirror_gate [sy reference_left 0.65]
set y_n_cascode_gate [sy reference_left 0.9]
strap ota_copy_left {1} $y_ib_ota $x_port
strap ota_copy_right {1} $y_ib_ota [sx ota_copy_left 1]
strap pfet_feed_left {1} $y_n_mirror_gate $t_mirror_gate
strap pfet_feed_right {1} $y_n_mirror_gate [sx pfet_feed_left 1]
strap cascode_feed {1} $y_n_cascode_gate $t_cascode_gate
cut 2 $t_mirror_gate $y_n_mirror_gate
cut 2 $t_cascode_gate $y_n_cascode_gate

# ibias: gates joined, reference drains up to them, and a line out to the port
set y_ibias_gate [gate_bar ota_copy_left {0}]
gate_bar ota_copy_right {0}
seg metal1 [lindex [pad ota_copy_left 0] 0] $y_ibias_gate [lindex [pad ota_copy_right 0] 0] $y_ibias_gate 0.23
diode reference_left 1
diode reference_right 1
set y_ibias [expr {$y_ibias_gate + 0.6}]
set x_riser [lindex [pad ota_copy_left 0] 0]
riser $x_riser $y_ibias_gate $y_ibias
seg metal2 $x_port $y_ibias $x_riser $y_ibias

# ---------------------------------------------------------------- pfet mirror wiring
# Sources and dummies to the ring
set y_vdd [sy mirror 0.12]
set even {}
for {set k 0} {$k <= 20} {incr k 2} { lappend even $k }
strap mirror $even $y_vdd $pr_x1 $pr_x2
foreach name {mirror_dummy_left mirror_dummy_right} {
    tie_dummy $name $y_vdd
}
cut 1 $pr_x1 $y_vdd
cut 1 $pr_x2 $y_vdd

# Drains by pairs: A to reference_drain, B to ib_sink
set drains_a {}
set drains_b {}
foreach side $pairs k {1 3 5 7 9 11 13 15 17 19} {
    lappend drains_$side $k
}
set y_m_reference_drain [sy mirror 0.45]
set y_m_output_drain [sy mirror 0.78]
strap mirror $drains_a $y_m_reference_drain $t_reference_drain
strap mirror $drains_b $y_m_output_drain $t_output_drain
cut 2 $t_reference_drain $y_m_reference_drain
cut 2 $t_output_drain $y_m_output_drain

# Gates to mirror_gate
set y_mirror_pads [gate_bar mirror {0 19}]
set y_m_mirror_gate [expr {$y_mirror_pads + 0.6}]
riser [lindex [pad mirror 0] 0] $y_mirror_pads $y_m_mirror_gate
seg metal2 $t_mirror_gate $y_m_mirror_gate [lindex [pad mirror 0] 0] $y_m_mirror_gate
cut 2 $t_mirror_gate $y_m_mirror_gate

# ---------------------------------------------------------------- cascode wiring
set odd8 {1 3 5 7}
set even8 {0 2 4 6 8}
set odd16 {}
set even16 {}
for {set k 0} {$k <= 16} {incr k} {
    if {$k % 2} { lappend odd16 $k } else { lappend even16 $k }
}
set y_c_reference_drain [sy cascode_dummy_centre 0.12]
set y_c_mirror_gate [sy cascode_dummy_centre 0.68]
set y_ib_sink [sy cascode_dummy_centre 0.88]
strap cascode_in_left $even8 $y_c_reference_drain $t_reference_drain
strap cascode_in_right $even8 $y_c_reference_drain [sx cascode_in_left 8]
strap cascode_in_left $odd8 $y_c_mirror_gate $t_mirror_gate
strap cascode_in_right $odd8 $y_c_mirror_gate [sx cascode_in_left 7]
cut 2 $t_reference_drain $y_c_reference_drain
cut 2 $t_mirror_gate $y_c_mirror_gate
cut 2 $t_output_drain $y_ib_sink
seg metal2 $x_port $y_ib_sink $t_output_drain $y_ib_sink

# Dummies and the bias source to the ring, the centre dummy on one line across the row
set y_c_vdd [sy cascode_dummy_centre 0.5]
tie_dummy cascode_dummy_left $y_c_vdd
tie_dummy cascode_dummy_right $y_c_vdd
seg metal2 $pr_x1 $y_c_vdd [sx cascode_dummy_left 1] $y_c_vdd
strap cascode_dummy_centre [concat $even16 $odd16] $y_c_vdd [sx cascode_dummy_left 1] [sx cascode_dummy_right 0]
strap cascode_bias {0} $y_c_vdd [sx cascode_dummy_right 0] $pr_x2
cut 1 $pr_x1 $y_c_vdd
cut 1 $pr_x2 $y_c_vdd

# Centre dummy's gates up to the ring
set y_cascode_pads [gate_bar cascode_in_left {0 7}]
set x_dummy_gate [lindex [pad cascode_dummy_centre 8] 0]
gate_bar cascode_dummy_centre {0 15}
seg metal1 $x_dummy_gate $y_cascode_pads $x_dummy_gate $pr_y2 0.23

# Gates and the bias diode to cascode_gate
gate_bar cascode_in_right {0 7}
diode cascode_bias 1
set y_c_cascode_gate [expr {$y_cascode_pads + 0.6}]
lassign [pad cascode_bias 0] x_bias y_bias_pad
riser [lindex [pad cascode_in_left 0] 0] $y_cascode_pads $y_c_cascode_gate
riser [lindex [pad cascode_in_right 0] 0] $y_cascode_pads $y_c_cascode_gate
riser $x_bias $y_bias_pad $y_c_cascode_gate
seg metal2 $t_cascode_gate $y_c_cascode_gate $x_bias $y_c_cascode_gate
cut 2 $t_cascode_gate $y_c_cascode_gate

# Trunks
trunk $t_mirror_gate $y_n_mirror_gate $y_c_mirror_gate
trunk $t_cascode_gate $y_n_cascode_gate $y_c_cascode_gate
trunk $t_reference_drain $y_m_reference_drain $y_c_reference_drain
trunk $t_output_drain $y_m_output_drain $y_ib_sink

# ---------------------------------------------------------------- ports
set h 0.185
set x_rail 40.0
pin ibias metal2 $x_port [expr {$y_ibias - $h}] [expr {$x_port + 0.4}] [expr {$y_ibias + $h}] 1
pin ib_ota metal2 $x_port [expr {$y_ib_ota - $h}] [expr {$x_port + 0.4}] [expr {$y_ib_ota + $h}] 2
pin ib_sink metal2 $x_port [expr {$y_ib_sink - $h}] [expr {$x_port + 0.4}] [expr {$y_ib_sink + $h}] 3
pin vdd metal1 [expr {$x_rail - 0.2}] [expr {$pr_y2 - 0.115}] [expr {$x_rail + 0.2}] [expr {$pr_y2 + 0.115}] 4
pin vss metal1 [expr {$x_rail - 0.2}] [expr {$nr_y1 - 0.115}] [expr {$x_rail + 0.2}] [expr {$nr_y1 + 0.115}] 5

# ---------------------------------------------------------------- output
finish fcf_bias
