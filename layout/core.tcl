source layout/common.tcl

# UNIT CELL
# The origin is the centre of the current source. Neighbouring cells share the sides
# of the source ring, so the pitch is the distance between those sides.
set pitch 13.68
set cascode_y 11.0
set switch_y 20.5

cellname create unit_cell
load unit_cell

# The generator takes the width of one finger, not the total width of the schematic.
device source 0 0 sky130_fd_pr__pfet_01v8 w 9 l 1.8 nf 6 viagl 100 viagr 100
device cascode 0 $cascode_y sky130_fd_pr__pfet_01v8_lvt w 8 l 0.5 nf 2
device switchp -1.21 $switch_y sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 2 viagr 100
device switchn 1.21 $switch_y sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 2 viagl 100

# Subcell rings may not partly overlap, so the cascode ring stands clear of the
# source ring and the two wells are joined here.
rect nwell -1.625 5.5 1.625 6.0

# source fingers to VDDA and S
rect m2 -6.97 -4.3 6.97 -0.9
foreach x {-6.84 -6.27 -2.09 2.09 6.27 6.84} {
    via via1 [expr {$x - 0.13}] -4.2 [expr {$x + 0.13}] -1.0
}
stack 2 5 -1.4 -4.2 1.4 -1.0
rect m2 -4.31 0.9 4.31 1.9
foreach x {-4.18 0 4.18} {
    via via1 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] 1.8
}
rect m1 -6.125 4.705 6.125 4.935
via via1 -3.265 4.72 -3.005 4.98

# S up to the cascode
rect m2 -0.15 0.9 0.15 [expr {$cascode_y - 3.1}]
via via1 -0.13 [expr {$cascode_y - 3.6}] 0.13 [expr {$cascode_y - 3.1}]

# cascode gate and X up to the switches
rect m1 -3.3 [expr {$cascode_y + 4.205}] 0.625 [expr {$cascode_y + 4.435}]
via via1 -3.13 [expr {$cascode_y + 4.19}] -2.87 [expr {$cascode_y + 4.45}]
rect m2 -0.92 [expr {$cascode_y + 1.6}] 0.92 [expr {$cascode_y + 2.4}]
foreach x {-0.79 0.79} {
    via via1 [expr {$x - 0.13}] [expr {$cascode_y + 1.7}] [expr {$x + 0.13}] [expr {$cascode_y + 2.3}]
}
rect m2 -0.15 [expr {$cascode_y + 1.6}] 0.15 [expr {$switch_y + 0.2}]
rect m2 -2.04 [expr {$switch_y - 0.2}] 2.04 [expr {$switch_y + 0.2}]
foreach x {-1.85 -0.57 0 0.57 1.85} {
    via via1 [expr {$x - 0.13}] [expr {$switch_y - 0.13}] [expr {$x + 0.13}] [expr {$switch_y + 0.13}]
}

# switch drains, with spurs for the LSB taps
rect m2 -2.62 [expr {$switch_y + 0.49}] -0.44 [expr {$switch_y + 1.03}]
rect m2 -2.62 [expr {$switch_y - 0.22}] -2.18 [expr {$switch_y + 1.03}]
rect m2 0.44 [expr {$switch_y - 1.03}] 2.62 [expr {$switch_y - 0.49}]
rect m2 2.18 [expr {$switch_y - 1.03}] 2.62 [expr {$switch_y + 0.22}]
via via1 -1.34 [expr {$switch_y + 0.55}] -1.08 [expr {$switch_y + 0.81}]
via via1 1.08 [expr {$switch_y - 0.81}] 1.34 [expr {$switch_y - 0.55}]

# switch gates up to the top edge
set top_edge [expr {$switch_y + 3.6}]
foreach x {-1.21 1.21} {
    rect m1 [expr {$x - 0.475}] [expr {$switch_y - 1.435}] [expr {$x + 0.475}] [expr {$switch_y - 1.205}]
    rect m1 [expr {$x - 0.475}] [expr {$switch_y + 1.205}] [expr {$x + 0.475}] [expr {$switch_y + 1.435}]
    via via1 [expr {$x - 0.13}] [expr {$switch_y + 1.25}] [expr {$x + 0.13}] [expr {$switch_y + 1.51}]
    rect m2 [expr {$x - 0.19}] [expr {$switch_y + 1.19}] [expr {$x + 0.19}] $top_edge
}

# LADDERS
# Both ladders share one row of 34 units, P and N alternating, with a dummy at each end.
# The ladder cell is drawn in core coordinates.
set ladder_x [expr {10 * $pitch}]
set ladder_y -23.25
set unit 3.33
# top and bottom net of each unit along the row
set roles {
    {VSS T0} {N0 T0} {N0 S0} {VSS S0} {N0 N1} {S1 N1} {S1 VSS} {N2 N1}
    {N2 S2} {VSS S2} {N2 N3} {S3 N3} {S3 VSS} {O N3} {O S4} {VSS S4}
}
# P track of each net above the ladder, N one higher
set tracks {S1 0 S3 0 N2 2 O 2 N0 4}
# slot above the tap into each ladder net
set taps {8 N2 9 N1 11 N3 12 N0 13 O}

cellname create ladder
load ladder
device resistors $ladder_x $ladder_y sky130_fd_pr__res_high_po_2p85 w 2.85 l 16 nx 34 viagt 100 viagb 100

proc unit_x {index} {
    expr {$::ladder_x + ($index - 16.5) * $::unit}
}

proc track_y {net end side} {
    if {$end eq "bottom"} {
        return [expr {$::ladder_y - 11.5 - $side}]
    }
    expr {$::ladder_y + 11.5 + [dict get $::tracks $net] + $side}
}

proc tap_x {slot side} {
    expr {$slot * $::pitch + ($side ? 2.4 : -2.4)}
}

# unit ends to the ring or to their tracks
proc unit_end {index net end side} {
    set x [unit_x $index]
    set sign [expr {$end eq "top" ? 1 : -1}]
    set pad [expr {$::ladder_y + $sign * 9.0}]
    if {$net eq "VSS"} {
        rect m1 [expr {$x - 0.5}] [expr {$::ladder_y + $sign * 9.9}] [expr {$x + 0.5}] [expr {$::ladder_y + $sign * 10.7}]
        return
    }
    set y [track_y $net $end $side]
    via via1 [expr {$x - 0.5}] [expr {$pad - 0.6}] [expr {$x + 0.5}] [expr {$pad + 0.6}]
    rect m2 [expr {$x - 0.3}] [expr {min($pad, $y) - 0.2}] [expr {$x + 0.3}] [expr {max($pad, $y) + 0.2}]
    via via2 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    lappend ::reach($side,$end,$net) $x
}

foreach end {top bottom} {
    unit_end 0 VSS $end 0
    unit_end 33 VSS $end 0
}
for {set role 0} {$role < 16} {incr role} {
    foreach side {0 1} {
        set index [expr {1 + 2 * $role + $side}]
        lassign [lindex $roles $role] upper lower
        unit_end $index $upper top $side
        unit_end $index $lower bottom $side
    }
}
foreach {slot net} $taps {
    foreach side {0 1} {
        set end [expr {$net in {N1 N3} ? "bottom" : "top"}]
        lappend reach($side,$end,$net) [tap_x $slot $side]
    }
}
# tracks from end to end
foreach key [array names reach] {
    lassign [split $key ,] side end net
    set y [track_y $net $end $side]
    set ends [lsort -real $reach($key)]
    rect m3 [expr {[lindex $ends 0] - 0.3}] [expr {$y - 0.25}] [expr {[lindex $ends end] + 0.3}] [expr {$y + 0.25}]
}

# ring down to the VSS strap of the core
set ring [expr {17 * $unit + 0.325}]
set vss_y [expr {$ladder_y - 14.0}]
foreach x [list [expr {$ladder_x - $ring + 0.5}] [expr {$ladder_x + $ring - 0.5}]] {
    via via1 [expr {$x - 0.3}] [expr {$ladder_y - 10.775}] [expr {$x + 0.3}] [expr {$ladder_y - 10.515}]
    rect m2 [expr {$x - 0.36}] [expr {$vss_y - 0.5}] [expr {$x + 0.36}] [expr {$ladder_y - 10.455}]
    via via2 [expr {$x - 0.3}] [expr {$vss_y - 0.4}] [expr {$x + 0.3}] [expr {$vss_y + 0.4}]
}

# CORE
# The slot order cancels a linear gradient and must not change.
set order {dummy 8 10 6 12 4 2 0 17 16 14 18 15 13 3 1 5 11 7 9 dummy}
set left [expr {0.5 * $pitch}]
set right [expr {19.5 * $pitch}]
set outp_y [expr {$switch_y + 0.82}]
set outn_y [expr {$switch_y - 0.82}]
set vbp_y 4.85
set vbc_y [expr {$cascode_y + 4.32}]
set core_top [expr {$top_edge + 1.5}]
set tie_y [expr {$top_edge - 0.35}]
set vdda_low -5.3
set vdda_high 14.7

cellname create core
load core
for {set slot 0} {$slot < 21} {incr slot} {
    box values [expr {$slot * $pitch}] 0 [expr {$slot * $pitch}] 0
    getcell unit_cell child 0 0
}
box values 0 0 0 0
getcell ladder child 0 0

# rails and straps
foreach y [list $outp_y $outn_y] {
    rect m3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}
foreach y [list $vbp_y $vbc_y] {
    rect m3 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
}
set row_end [expr {20.5 * $pitch}]
rect m5 [expr {-0.5 * $pitch}] $vdda_low $row_end $vdda_high

# slot wiring
for {set slot 0} {$slot < 21} {incr slot} {
    set cell [lindex $order $slot]
    set x [expr {$slot * $pitch}]

    # dummy terminals to VDDA
    if {$cell eq "dummy"} {
        foreach side {0 1} {
            set gate [expr {$x + ($side ? 1.21 : -1.21)}]
            set line [tap_x $slot $side]
            via via2 [expr {$gate - 0.14}] [expr {$tie_y - 0.14}] [expr {$gate + 0.14}] [expr {$tie_y + 0.14}]
            rect m3 [expr {min($gate, $line) - 0.22}] [expr {$tie_y - 0.22}] [expr {max($gate, $line) + 0.22}] [expr {$tie_y + 0.22}]
            stack 3 4 [expr {$line - 0.16}] [expr {$tie_y - 0.16}] [expr {$line + 0.16}] [expr {$tie_y + 0.16}]
            stack 2 4 [expr {$line - 0.16}] [expr {$switch_y - 0.25}] [expr {$line + 0.16}] [expr {$switch_y + 0.25}]
            via via4 [expr {$line - 0.6}] 8.0 [expr {$line + 0.6}] 9.2
            rect m4 [expr {$line - 0.2}] [expr {$side ? 7.88 : $vbp_y - 0.22}] [expr {$line + 0.2}] [expr {$tie_y + 0.22}]
        }
        via via2 [expr {$x - 3.275}] [expr {$vbp_y - 0.14}] [expr {$x - 2.995}] [expr {$vbp_y + 0.14}]
        via via2 [expr {$x - 3.14}] [expr {$vbc_y - 0.14}] [expr {$x - 2.86}] [expr {$vbc_y + 0.14}]
        foreach y [list $vbp_y $vbc_y] {
            rect m3 [expr {$x - 3.335}] [expr {$y - 0.22}] [expr {$x - 2.18}] [expr {$y + 0.22}]
            stack 3 4 [expr {$x - 2.56}] [expr {$y - 0.16}] [expr {$x - 2.24}] [expr {$y + 0.16}]
        }
        continue
    }

    # bias gates to their rails
    via via2 [expr {$x - 3.275}] [expr {$vbp_y - 0.14}] [expr {$x - 2.995}] [expr {$vbp_y + 0.14}]
    via via2 [expr {$x - 3.14}] [expr {$vbc_y - 0.14}] [expr {$x - 2.86}] [expr {$vbc_y + 0.14}]

    # drains to the rails or the ladders
    if {$cell < 15} {
        via via2 [expr {$x - 1.9}] [expr {$outp_y - 0.14}] [expr {$x - 0.52}] [expr {$outp_y + 0.14}]
        via via2 [expr {$x + 0.52}] [expr {$outn_y - 0.14}] [expr {$x + 1.9}] [expr {$outn_y + 0.14}]
    } else {
        foreach side {0 1} {
            set line [tap_x $slot $side]
            stack 2 4 [expr {$line - 0.16}] [expr {$switch_y - 0.25}] [expr {$line + 0.16}] [expr {$switch_y + 0.25}]
        }
    }
    label_at SWP$cell m2 [expr {$x - 1.4}] $top_edge [expr {$x - 1.02}] $core_top
    label_at SWN$cell m2 [expr {$x + 1.02}] $top_edge [expr {$x + 1.4}] $core_top
}

# met4 drops into the ladder tracks
foreach {slot net} $taps {
    foreach side {0 1} {
        set line [tap_x $slot $side]
        set end [expr {$net in {N1 N3} ? "bottom" : "top"}]
        set low [track_y $net $end $side]
        if {$net eq "O"} {
            set high [expr {$side ? $outn_y : $outp_y}]
            stack 3 4 [expr {$line - 0.16}] [expr {$high - 0.16}] [expr {$line + 0.16}] [expr {$high + 0.16}]
        } else {
            set high $switch_y
        }
        rect m4 [expr {$line - 0.2}] [expr {$low - 0.22}] [expr {$line + 0.2}] [expr {$high + 0.22}]
        # Ladder nodes are named so that a bench can probe them in the extraction.
        if {$net ne "O"} {
            set name [expr {$side ? "ln" : "lp"}][string index $net 1]
            label_at $name m4 [expr {$line - 0.2}] [expr {$low + 0.5}] [expr {$line + 0.2}] [expr {$low + 1.0}]
        }
        stack 3 4 [expr {$line - 0.16}] [expr {$low - 0.16}] [expr {$line + 0.16}] [expr {$low + 0.16}]
    }
}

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

set ring_left -8.0
set ring_right [expr {20 * $pitch + 8.0}]
set ring_top [expr {$top_edge + 0.9}]
tap_side [expr {$ring_left - 0.25}] [expr {$vss_y - 0.25}] [expr {$ring_right + 0.25}] [expr {$vss_y + 0.25}]
tap_side [expr {$ring_left - 0.25}] [expr {$ring_top - 0.25}] [expr {$ring_right + 0.25}] [expr {$ring_top + 0.25}]
foreach x [list $ring_left $ring_right] {
    tap_side [expr {$x - 0.25}] [expr {$vss_y - 0.25}] [expr {$x + 0.25}] [expr {$ring_top + 0.25}]
}
rect m3 [expr {$ring_left - 0.25}] [expr {$vss_y - 0.5}] [expr {$ring_right + 0.25}] [expr {$vss_y + 0.5}]
for {set slot 0} {$slot <= 20} {incr slot} {
    set x [expr {$slot * $pitch}]
    stack 1 3 [expr {$x - 0.5}] [expr {$vss_y - 0.14}] [expr {$x + 0.5}] [expr {$vss_y + 0.14}]
}

# PINS
foreach x [list $left [expr {$right - 1.0}]] {
    label_at OUTP m3 $x [expr {$outp_y - 0.2}] [expr {$x + 1.0}] [expr {$outp_y + 0.2}]
    label_at OUTN m3 $x [expr {$outn_y - 0.2}] [expr {$x + 1.0}] [expr {$outn_y + 0.2}]
    label_at VBP m3 $x [expr {$vbp_y - 0.3}] [expr {$x + 1.0}] [expr {$vbp_y + 0.3}]
    label_at VBC m3 $x [expr {$vbc_y - 0.3}] [expr {$x + 1.0}] [expr {$vbc_y + 0.3}]
}
foreach x [list [expr {-0.5 * $pitch}] [expr {$row_end - 2.0}]] {
    label_at VDDA m5 $x $vdda_low [expr {$x + 2.0}] $vdda_high
}
foreach x [list [expr {$ring_left - 0.25}] [expr {$ring_right - 1.75}]] {
    label_at VSS m3 $x [expr {$vss_y - 0.5}] [expr {$x + 2.0}] [expr {$vss_y + 0.5}]
}

file mkdir build/layout
gds write build/layout/core.gds
