source layout/common.tcl

# ROWS AND TRACKS
# The origin is the centre of the unit cell above. NMOS tops and PMOS bottoms line up on
# the channel between them, which holds the four met3 tracks.
set half_width 6.84
set n_top 3.0
set p_bottom 5.92
set clk_y 2.2
set clkb_y 3.35
set clki_y 4.09
set master_b_y 4.83
set master_y 5.57
set top_edge 9.64

cellname create driver
load driver

proc nmos {name x w} {
    device $name $x [expr {$::n_top - $w / 2.0}] sky130_fd_pr__nfet_01v8 w $w l 0.15 guard 0 viagate 0
}

proc pmos {name x w} {
    device $name $x [expr {$::p_bottom + $w / 2.0}] sky130_fd_pr__pfet_01v8 w $w l 0.15 guard 0 viagate 0
}

# source or drain strip, extended in met1
proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# gate poly contact, li up to met1
proc gate_tap {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# met1 up to a met3 track
proc to_track {x y} {
    via1_at $x $y
    via2_at $x $y
}

proc gate_li {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc track {y x1 x2} {
    rect m3 [expr {$x1 - 0.2}] [expr {$y - 0.22}] [expr {$x2 + 0.2}] [expr {$y + 0.22}]
}

# gate contact edges nearest the NMOS and the PMOS
set n_pad [expr {$n_top + 0.19}]
set p_pad [expr {$p_bottom - 0.235}]

# DEVICES
# Columns are 1 um apart. The SWP half of the output latch (columns -3 to -1) and the SWN
# half (1 to 3) are mirror images about x = 0.
nmos clkb_n -6 0.42
pmos clkb_p -6 0.84
nmos min_pd -5 0.42
pmos min_pu -5 0.84
nmos min_nc -4 0.42
pmos min_pc -4 0.84
nmos swp_nd -3 2
pmos swp_pd -3 0.84
nmos swp_nc -2 2
pmos swp_pc -2 0.84
nmos swp_nk -1 0.42
pmos swp_pk -1 0.42
nmos mfw_n 0 0.84
pmos mfw_p 0 1.68
nmos swn_nk 1 0.42
pmos swn_pk 1 0.42
nmos swn_nc 2 2
pmos swn_pc 2 0.84
nmos swn_nd 3 2
pmos swn_pd 3 0.84
nmos mfb_nc 4 0.42
pmos mfb_pc 4 0.42
nmos mfb_pd 5 0.42
pmos mfb_pu 5 0.42
nmos clki_n 6 1.26
pmos clki_p 6 2.52

# RAILS AND TAPS
proc tap_row {diff contact y1 y2} {
    rect $diff -6.4 $y1 6.4 $y2
    rect li -6.4 $y1 6.4 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect $contact -6.0 [expr {$y - 0.085}] 6.0 [expr {$y + 0.085}]
    rect mcon -6.0 [expr {$y - 0.085}] 6.0 [expr {$y + 0.085}]
}

rect m1 -$half_width 0 $half_width 0.48
tap_row psd psc 0.13 0.4
rect m1 -$half_width 9.04 $half_width 9.52
tap_row nsd nsc 9.08 9.44
rect nwell -$half_width 4.5 $half_width $top_edge

# sources to VSS
foreach {x w} {-6.22 0.42 -3.78 0.42 -3.22 2 -0.78 0.42 -0.22 0.84 0.78 0.42 3.22 2 3.78 0.42 5.78 1.26} {
    strip $x 0.24 [expr {$n_top - $w}]
}

# sources to VDDD
foreach {x w} {-6.22 0.84 -3.78 0.84 -0.78 0.42 -0.22 1.68 0.78 0.42 3.78 0.42 5.78 2.52} {
    strip $x [expr {$p_bottom + $w}] 9.24
}

# SHARED NODES
# min_n, swp_n, SWP, SWN, swn_n, mfb_n
foreach {x w} {-4.5 0.42 -2.5 1.0 -1.5 0.42 1.5 0.42 2.5 1.0 4.5 0.42} {
    rect m1 [expr {$x - 0.395}] [expr {$n_top - $w}] [expr {$x + 0.395}] $n_top
}
# min_p, SWP, swp_p, swn_p, SWN, mfb_p
foreach {x w} {-4.5 0.84 -2.5 0.84 -1.5 0.42 1.5 0.42 2.5 0.84 4.5 0.42} {
    rect m1 [expr {$x - 0.395}] $p_bottom [expr {$x + 0.395}] [expr {$p_bottom + $w}]
}

# swp_p and swn_p over the PMOS
foreach side {-1 1} {
    set outer [expr {$side * 3.22}]
    set inner [expr {$side * 1.22}]
    strip $outer [expr {$p_bottom + 0.84}] 7.17
    strip $inner [expr {$p_bottom + 0.42}] 7.17
    rect m1 [expr {min($outer, $inner) - 0.115}] 6.92 [expr {max($outer, $inner) + 0.115}] 7.17
}

# INVERTER OUTPUTS
# clkb, master_b, master, master_b, clki, each straight across the channel
foreach x {-5.78 -5.22 0.22 5.22 6.22} {
    strip $x [expr {$n_top - 0.1}] [expr {$p_bottom + 0.1}]
}

# GATES
# Columns whose NMOS and PMOS share a gate net are joined in li across the channel.
foreach x {-6 -5 -3 -2 -1 0 1 2 3 5 6} {
    gate_li $x $n_pad $p_pad
}

# clkb in
gate_tap -4 $clkb_y
gate_li -4 $n_pad [expr {$clkb_y + 0.085}]
to_track -4 $clkb_y
# mfb_pc takes clkb from the lower track and mfb_nc clki from the one above, so the PMOS
# gate comes down beside the NMOS gate wire.
rect li 3.495 [expr {$p_pad - 0.17}] 4.165 $p_pad
gate_li 3.58 [expr {$clkb_y - 0.085}] $p_pad
gate_tap 3.58 $clkb_y
to_track 3.58 $clkb_y
rect li 5.78 [expr {$clkb_y - 0.085}] 6.0 [expr {$clkb_y + 0.085}]
gate_tap 5.78 $clkb_y
to_track 5.78 $clkb_y

# clki in
gate_li -4 [expr {$clki_y - 0.085}] $p_pad
gate_tap -4 $clki_y
to_track -4 $clki_y
foreach x {-2 2} {
    gate_tap $x $clki_y
    to_track $x $clki_y
}
gate_li 4 $n_pad [expr {$clki_y + 0.085}]
gate_tap 4 $clki_y
to_track 4 $clki_y

# master_b in
rect li -0.22 [expr {$master_b_y - 0.085}] 0 [expr {$master_b_y + 0.085}]
gate_tap -0.22 $master_b_y
to_track -0.22 $master_b_y
gate_tap 3 $master_b_y
to_track 3 $master_b_y

# master in
gate_tap -3 $master_y
to_track -3 $master_y
rect li 4.78 [expr {$master_y - 0.085}] 5 [expr {$master_y + 0.085}]
gate_tap 4.78 $master_y
to_track 4.78 $master_y

# cross-coupled keepers, in met2 beside the clock tracks
gate_tap -1 $clkb_y
via1_at -1 $clkb_y
rect m2 -1.16 [expr {$clkb_y - 0.15}] 1.65 [expr {$clkb_y + 0.15}]
gate_tap 1 $clki_y
via1_at 1 $clki_y
rect m2 -1.65 [expr {$clki_y - 0.15}] 1.16 [expr {$clki_y + 0.15}]

# OUTPUTS ONTO THE TRACKS
to_track -5.78 $clkb_y
to_track 6.22 $clki_y
to_track -5.22 $master_b_y
to_track 5.22 $master_b_y
to_track 0.22 $master_y

track $clkb_y -5.78 5.78
track $clki_y -4 6.22
track $master_b_y -5.22 5.22
track $master_y -3 4.78

# SWITCH GATE WIRES
# Each output leaves the NMOS and PMOS junctions at x = 1.5 and 2.5 and rises
# to the top edge at x = 1.21, where the core's gate wire comes down.
foreach side {-1 1} {
    set inner [expr {$side * 1.5}]
    set outer [expr {$side * 2.5}]
    set exit [expr {$side * 1.21}]
    via1_at $inner [expr {$n_top - 0.21}]
    via1_at $outer [expr {$p_bottom + 0.42}]
    rect m2 [expr {min($inner, $outer) - 0.15}] [expr {$p_bottom + 0.27}] [expr {max($inner, $outer) + 0.15}] [expr {$p_bottom + 0.57}]
    rect m2 [expr {$inner - 0.15}] [expr {$n_top - 0.37}] [expr {$inner + 0.15}] 7.6
    rect m2 [expr {$exit - 0.19}] 7.3 [expr {$exit + 0.19}] $top_edge
}

# CLOCK AND DATA INPUTS
# Both gates are reached from below the NMOS, where the source strips leave room.
rect li -6.165 [expr {$clk_y - 0.085}] -5.695 [expr {$n_top - 0.61}]
gate_tap -5.78 $clk_y
via1_at -5.78 $clk_y
via via2 -5.92 [expr {$clk_y - 0.14}] -5.64 [expr {$clk_y + 0.14}]
rect m3 -$half_width [expr {$clk_y - 0.2}] $half_width [expr {$clk_y + 0.2}]

gate_li -5 [expr {$clk_y - 0.085}] [expr {$n_top - 0.61}]
gate_tap -5 $clk_y
via1_at -5 $clk_y
rect m2 -5.15 0 -4.85 [expr {$clk_y + 0.16}]

# PINS
label_at D m2 -5.15 0 -4.85 0.5
label_at CLK m3 -6.84 [expr {$clk_y - 0.2}] -5.84 [expr {$clk_y + 0.2}]
label_at SWP m2 -1.4 [expr {$top_edge - 0.5}] -1.02 $top_edge
label_at SWN m2 1.02 [expr {$top_edge - 0.5}] 1.4 $top_edge
label_at VDDD m1 -6.84 9.04 -5.84 9.52
label_at VSS m1 -6.84 0 -5.84 0.48

file mkdir build/layout
gds write build/layout/driver.gds
