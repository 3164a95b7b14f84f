source layout/common.tcl

# RESISTOR ROW
# Ten units at the ladder's pitch, with a dummy at each end and the P and N loads between them
# in common-centroid order. The origin is the centre of the row.
set unit 3.33
set roles {VSS OUTP OUTN OUTN OUTP OUTP OUTN OUTN OUTP VSS}
# The tracks keep the order and spacing of the core's OUTP and OUTN rails, so the top cell
# joins them with straight wires.
set track_y {OUTP 13.32 OUTN 11.68}
set pad_y 9.0

# mux row, with the enable lines dropped between the resistor risers
# Each switch stands over a unit of its own side, so that its output drops straight onto that
# unit's riser. The N switch is on the left because an OUTN drop over a P unit would meet the
# riser that runs on up to OUTP.
set mux_y 17.0
set switch_x {OUTP -1.665 OUTN -4.995}
set pull_x 3.33
set tpad_y 21.3
set tpad_x -3.33

# substrate ring and block edges
set ring_left -18.5
set ring_right 18.5
set ring_bottom -12.5
set ring_top 22.9
set edge_right [expr {$ring_right + 0.75}]
set edge_bottom [expr {$ring_bottom - 0.75}]
set edge_top [expr {$ring_top + 0.75}]

cellname create loads
load loads

device resistors 0 0 sky130_fd_pr__res_high_po_2p85 w 2.85 l 16 nx 10 viagt 100 viagb 100

proc unit_x {index} {
    expr {($index - 4.5) * $::unit}
}

# RESISTOR ENDS
# Bottom ends and both ends of the dummies go straight to the guard ring of the row.
foreach net $roles index {0 1 2 3 4 5 6 7 8 9} {
    set x [unit_x $index]
    rect m1 [expr {$x - 0.5}] -10.7 [expr {$x + 0.5}] -9.9
    if {$net eq "VSS"} {
        rect m1 [expr {$x - 0.5}] 9.9 [expr {$x + 0.5}] 10.7
        continue
    }
    set y [dict get $track_y $net]
    via via1 [expr {$x - 0.5}] [expr {$pad_y - 0.6}] [expr {$x + 0.5}] [expr {$pad_y + 0.6}]
    rect m2 [expr {$x - 0.3}] [expr {$pad_y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via via2 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
}

# output tracks to the right edge
foreach {net first} {OUTP 1 OUTN 2} {
    set y [dict get $track_y $net]
    rect m3 [expr {[unit_x $first] - 0.3}] [expr {$y - 0.2}] $edge_right [expr {$y + 0.2}]
}

# MUX SWITCHES
# The generator contacts the two gate fingers at opposite ends, so each switch has an m1
# loop round its right side joining them. The outer diffusions are the output, the middle
# one TPAD, as in the schematic.
foreach {net gate} {OUTP TMUX_P OUTN TMUX_N} {
    set x [dict get $switch_x $net]
    device mux$net $x $mux_y sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2

    # gate loop
    rect m1 [expr {$x + 0.095}] [expr {$mux_y + 2.66}] [expr {$x + 1.7}] [expr {$mux_y + 2.89}]
    rect m1 [expr {$x - 0.385}] [expr {$mux_y - 2.89}] [expr {$x + 1.7}] [expr {$mux_y - 2.66}]
    rect m1 [expr {$x + 1.4}] [expr {$mux_y - 2.89}] [expr {$x + 1.7}] [expr {$mux_y + 2.89}]
    rect via1 [expr {$x + 1.42}] [expr {$mux_y - 0.13}] [expr {$x + 1.68}] [expr {$mux_y + 0.13}]
    rect m2 [expr {$x + 1.335}] [expr {$mux_y - 0.215}] [expr {$x + 1.765}] [expr {$mux_y + 0.215}]
    rect m2 [expr {$x + 1.4}] $edge_bottom [expr {$x + 1.7}] [expr {$mux_y + 0.13}]
    label_at $gate m2 [expr {$x + 1.4}] $edge_bottom [expr {$x + 1.7}] [expr {$edge_bottom + 0.5}]

    # output side down into its own unit riser
    foreach side {-1 1} {
        set strip [expr {$x + $side * 0.48}]
        rect via1 [expr {$strip - 0.13}] [expr {$mux_y - 2.26}] [expr {$strip + 0.13}] [expr {$mux_y - 0.94}]
    }
    rect m2 [expr {$x - 0.67}] [expr {$mux_y - 2.36}] [expr {$x + 0.67}] [expr {$mux_y - 0.84}]
    rect m2 [expr {$x - 0.3}] [dict get $track_y $net] [expr {$x + 0.3}] [expr {$mux_y - 2.0}]

    # middle diffusion up to TPAD
    rect via1 [expr {$x - 0.13}] [expr {$mux_y + 0.94}] [expr {$x + 0.13}] [expr {$mux_y + 2.26}]
    rect m2 [expr {$x - 0.2}] [expr {$mux_y + 0.84}] [expr {$x + 0.2}] [expr {$tpad_y + 0.2}]
    via via2 [expr {$x - 0.14}] [expr {$tpad_y - 0.14}] [expr {$x + 0.14}] [expr {$tpad_y + 0.14}]
}

# PAD PULL-DOWN
device pull $pull_x $mux_y sky130_fd_pr__nfet_01v8 w 2 l 0.15

# gate from the bottom contact
# The top contact is left open, but its pad alone is under the m1 area rule, so it is widened.
rect m1 [expr {$pull_x - 0.145}] [expr {$mux_y + 1.16}] [expr {$pull_x + 0.145}] [expr {$mux_y + 1.5}]
rect m1 [expr {$pull_x - 0.145}] [expr {$mux_y - 2.05}] [expr {$pull_x + 0.145}] [expr {$mux_y - 1.16}]
rect via1 [expr {$pull_x - 0.13}] [expr {$mux_y - 2.0}] [expr {$pull_x + 0.13}] [expr {$mux_y - 1.74}]
rect m2 [expr {$pull_x - 0.215}] [expr {$mux_y - 2.085}] [expr {$pull_x + 0.215}] [expr {$mux_y - 1.655}]
rect m2 [expr {$pull_x - 0.15}] $edge_bottom [expr {$pull_x + 0.15}] [expr {$mux_y - 1.74}]
label_at TPAD_PULL m2 [expr {$pull_x - 0.15}] $edge_bottom [expr {$pull_x + 0.15}] [expr {$edge_bottom + 0.5}]

# drain up to TPAD, source across to the ring
set drain [expr {$pull_x - 0.22}]
rect via1 [expr {$drain - 0.13}] [expr {$mux_y + 0.2}] [expr {$drain + 0.13}] [expr {$mux_y + 0.9}]
rect m2 [expr {$drain - 0.2}] [expr {$mux_y + 0.1}] [expr {$drain + 0.2}] [expr {$tpad_y + 0.2}]
via via2 [expr {$drain - 0.14}] [expr {$tpad_y - 0.14}] [expr {$drain + 0.14}] [expr {$tpad_y + 0.14}]
rect m1 [expr {$pull_x + 0.105}] [expr {$mux_y - 0.3}] $ring_right [expr {$mux_y + 0.3}]

# TPAD bar and pin
rect m3 [expr {[dict get $switch_x OUTN] - 0.3}] [expr {$tpad_y - 0.25}] [expr {$drain + 0.3}] [expr {$tpad_y + 0.25}]
rect m3 [expr {$tpad_x - 0.3}] $tpad_y [expr {$tpad_x + 0.3}] $edge_top
label_at TPAD m3 [expr {$tpad_x - 0.3}] [expr {$edge_top - 0.5}] [expr {$tpad_x + 0.3}] $edge_top

# SUBSTRATE RING
proc tap_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
        rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$x - 0.085}] [expr {$y1 + 0.8}] [expr {$x + 0.085}] [expr {$y2 - 0.8}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.8}] [expr {$x + 0.085}] [expr {$y2 - 0.8}]
    }
}

foreach y [list $ring_bottom $ring_top] {
    tap_side [expr {$ring_left - 0.25}] [expr {$y - 0.25}] [expr {$ring_right + 0.25}] [expr {$y + 0.25}]
}
foreach x [list $ring_left $ring_right] {
    tap_side [expr {$x - 0.25}] [expr {$ring_bottom - 0.25}] [expr {$x + 0.25}] [expr {$ring_top + 0.25}]
}

# guard ring of the row down to the outer ring
foreach index {0 2 4 6 8 9} {
    set x [unit_x $index]
    rect m1 [expr {$x - 0.5}] [expr {$ring_bottom + 0.2}] [expr {$x + 0.5}] -10.6
}

# VSS strap
rect m3 [expr {$ring_left - 0.25}] [expr {$ring_bottom - 0.3}] $edge_right [expr {$ring_bottom + 0.3}]
foreach index {0 2 4 6 8 9} {
    set x [unit_x $index]
    stack 1 3 [expr {$x - 0.5}] [expr {$ring_bottom - 0.14}] [expr {$x + 0.5}] [expr {$ring_bottom + 0.14}]
}

# PINS
label_at OUTP m3 [expr {$edge_right - 1.0}] [expr {[dict get $track_y OUTP] - 0.2}] $edge_right [expr {[dict get $track_y OUTP] + 0.2}]
label_at OUTN m3 [expr {$edge_right - 1.0}] [expr {[dict get $track_y OUTN] - 0.2}] $edge_right [expr {[dict get $track_y OUTN] + 0.2}]
label_at VSS m3 [expr {$edge_right - 2.0}] [expr {$ring_bottom - 0.3}] $edge_right [expr {$ring_bottom + 0.3}]

file mkdir build/layout
gds write build/layout/loads.gds
