source layout/common.tcl

# ROWS AND TRACKS
# The origin is the centre of the unit cell above. NMOS tops and PMOS bottoms line up on
# the channel between them, which holds the four met3 tracks. master_b runs between clkb and
# clki, which switch in antiphase.
set half_width 6.84
set n_top 3.0
set p_bottom 5.92
set clk_y 2.2
set clkb_y 3.35
set master_b_y 4.09
set clki_y 4.83
set master_y 5.57
set top_edge 9.64

# Slave latch nodes in met2 in the channel, two tracks apart because they switch in antiphase,
# and the shared pull-up node over the PMOS row
set latch_n_y 3.84
set latch_p_y 5.2
set latch_up_y 7.9

# Stacked pairs share a column. The lower NMOS of each stack has its diffusion at 1.10 to
# 1.52, so that its gate contact sits on the clkb line in li along the bottom. The upper
# PMOS starts where its poly clears the lower one's by 0.21 um.
set stack_n_top 1.52
set stack_p_bottom 7.23
set clkb_line_y 0.825

cellname create driver
load driver

# Gate contacts are left out on the stacked side of a pair. The generated cell is then
# lopsided about its diffusion, and device centres the cell, so the offsets below put the
# diffusion back where it is asked for (the PMOS offsets include the n-well).
proc nmos {name x w {top {}} {contacts both}} {
    if {$top eq {}} {set top $::n_top}
    set y [expr {$top - $w / 2.0}]
    set extra {}
    switch $contacts {
        top {set y [expr {$y + 0.155}]; set extra {botc 0}}
        bottom {set y [expr {$y - 0.155}]; set extra {topc 0}}
    }
    device $name $x $y sky130_fd_pr__nfet_01v8 w $w l 0.15 guard 0 viagate 0 {*}$extra
}

proc pmos {name x w {bottom {}} {contacts both}} {
    if {$bottom eq {}} {set bottom $::p_bottom}
    set y [expr {$bottom + $w / 2.0}]
    set extra {}
    switch $contacts {
        top {set y [expr {$y + 0.0925}]; set extra {botc 0}}
        bottom {set y [expr {$y - 0.0975}]; set extra {topc 0}}
    }
    device $name $x $y sky130_fd_pr__pfet_01v8 w $w l 0.15 guard 0 viagate 0 {*}$extra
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

# li stub from a gate wire at x to a tap at x_tap
proc gate_stub {x x_tap y} {
    rect li [expr {min($x, $x_tap) - 0.085}] [expr {$y - 0.085}] [expr {max($x, $x_tap) + 0.085}] [expr {$y + 0.085}]
}

proc track {y x1 x2} {
    rect m3 [expr {$x1 - 0.2}] [expr {$y - 0.22}] [expr {$x2 + 0.2}] [expr {$y + 0.22}]
}

# gate contact edges nearest the NMOS and the PMOS
set n_pad [expr {$n_top + 0.19}]
set p_pad [expr {$p_bottom - 0.235}]

# DEVICES
# Columns are 1 um apart. The master and the clock buffer take the ends, and the slave's SWP
# half (columns -3 to -1) and SWN half (1 to 3) are mirror images about x = 0.
nmos clkb_n -6 0.64
pmos clkb_p -6 1.26
nmos min_pd -5 0.42 $n_top top
nmos min_nc -5 0.42 $stack_n_top bottom
pmos min_pu -5 0.84 $p_bottom bottom
pmos min_pc -5 0.84 $stack_p_bottom top
nmos clki_n -4 0.42
pmos clki_p -4 0.84
nmos swp_nd -3 1.0 $n_top top
nmos swp_nc -3 0.42 $stack_n_top bottom
pmos swp_pd -3 2.52
nmos swp_nk -2 1.0
pmos swp_pk -2 0.42
nmos swp_bn -1 1.0
pmos swp_bp -1 0.84
pmos latch_pc 0 2.52
nmos swn_bn 1 1.0
pmos swn_bp 1 0.84
nmos swn_nk 2 1.0
pmos swn_pk 2 0.42
nmos swn_nd 3 1.0 $n_top top
nmos swn_nc 3 0.42 $stack_n_top bottom
pmos swn_pd 3 2.52
nmos mfw_n 4 0.84
pmos mfw_p 4 1.68
nmos mfb_nc 5 0.42
pmos mfb_pc 5 0.42
nmos mfb_pd 6 0.42
pmos mfb_pu 6 0.42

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

# sources to VSS, each strip up to its device's diffusion
foreach {x top} {-6.22 2.36 -5.22 1.10 -3.78 2.58 -3.22 3.0 -0.78 2.0 0.78 2.0 3.22 3.0 3.78 2.16 4.78 2.58} {
    strip $x 0.24 $top
}

# sources to VDDD
foreach {x bottom} {-6.22 7.18 -5.22 8.07 -3.78 6.76 -1.78 6.34 -0.78 6.76 0.22 8.44 0.78 6.76 1.78 6.34 3.78 7.60 4.78 6.34} {
    strip $x $bottom 9.24
}

# SHARED NODES
# Each stack's strips run the height of both devices. Bridges join neighbouring columns:
# swp_n, swn_n and mfb_n over the NMOS, latch_p, latch_n and mfb_p over the PMOS.
strip -4.78 1.10 3.0
strip -3.22 1.10 3.0
strip -2.78 1.10 3.0
strip 2.78 1.10 3.0
strip 3.22 1.10 3.0
strip -4.78 $p_bottom 8.07
foreach {x bottom top} {-2.5 2.0 3.0 2.5 2.0 3.0 5.5 2.58 3.0} {
    rect m1 [expr {$x - 0.395}] $bottom [expr {$x + 0.395}] $top
}
foreach {x top} {-2.5 6.34 2.5 6.34 5.5 6.34} {
    rect m1 [expr {$x - 0.395}] $p_bottom [expr {$x + 0.395}] $top
}

# INVERTER OUTPUTS
# clkb, master_b, clki, SWP, SWN, master and master_b, each straight across the channel
foreach x {-5.78 -5.22 -4.22 -1.22 1.22 4.22 6.22} {
    strip $x [expr {$n_top - 0.1}] [expr {$p_bottom + 0.1}]
}

# GATES
# Columns whose NMOS and PMOS share a gate net are joined in li across the channel.
foreach x {-6 -5 -4 -3 -2 -1 1 2 3 4 6} {
    gate_li $x $n_pad $p_pad
}

# CLOCK LINES
# clkb reaches the stacked clocked NMOS of columns -5 and -3 through clki_n's poly and an li
# line under the VSS strips, and that of column 3 down a met2 riser from its track.
gate_li -4 [expr {$clkb_line_y - 0.085}] [expr {$n_top - 0.61}]
rect li -5.165 [expr {$clkb_line_y - 0.085}] -2.835 [expr {$clkb_line_y + 0.085}]
gate_stub 3 2.75 $clkb_line_y
rect li 2.665 0.65 2.835 [expr {$clkb_line_y + 0.085}]
rect mcon 2.665 0.695 2.835 0.865
via1_at 2.75 0.79
rect m2 2.62 0.63 2.88 $clkb_y
to_track 2.75 $clkb_y

# clkb from its track
gate_stub -4 -3.78 $clkb_y
gate_tap -3.78 $clkb_y
to_track -3.78 $clkb_y
gate_li 0 [expr {$clkb_y - 0.085}] $p_pad
gate_tap 0 $clkb_y
to_track 0 $clkb_y
# mfb_pc takes clkb from the lower track and mfb_nc clki from the one above, so the PMOS
# gate comes down beside the NMOS gate wire.
rect li 4.535 [expr {$p_pad - 0.17}] 5.165 $p_pad
gate_li 4.62 3.595 $p_pad
gate_tap 4.62 3.68
rect m1 4.49 [expr {$clkb_y - 0.16}] 4.75 3.84
to_track 4.62 $clkb_y

# clki to mfb_nc from its track, and to min_pc over the top of the PMOS row
gate_li 5 $n_pad [expr {$clki_y + 0.085}]
gate_tap 5 $clki_y
to_track 5 $clki_y
strip -4.22 $p_bottom 8.54
rect mcon -4.305 8.305 -4.135 8.475
rect li -5.0 8.305 -4.135 8.475

# master_b in
gate_tap -3 $master_b_y
to_track -3 $master_b_y
gate_stub 4 3.78 $master_b_y
gate_tap 3.78 $master_b_y
to_track 3.78 $master_b_y

# master in
gate_tap 3 $master_y
to_track 3 $master_y
gate_stub 6 5.78 $master_y
gate_tap 5.78 $master_y
to_track 5.78 $master_y

# OUTPUTS ONTO THE TRACKS
to_track -5.78 $clkb_y
to_track -4.22 $clki_y
to_track -5.22 $master_b_y
to_track 6.22 $master_b_y
to_track 4.22 $master_y

track $clkb_y -5.78 4.62
track $clki_y -4.22 5
track $master_b_y -5.22 6.22
track $master_y 3 5.78

# SLAVE LATCH NODES
# Each node leaves its keeper's NMOS drain in met1 and its PMOS bridge in met2, and reaches
# the buffer gate on its own side and the keeper gates on the other.
strip -1.78 2.0 [expr {$latch_p_y + 0.16}]
via1_at -1.78 $latch_p_y
via1_at -2.5 6.13
rect m2 -2.65 [expr {$latch_p_y - 0.15}] -2.35 6.29
gate_stub -1 -0.8 $latch_p_y
gate_tap -0.8 $latch_p_y
via1_at -0.8 $latch_p_y
gate_tap 2 $latch_p_y
via1_at 2 $latch_p_y
rect m2 -2.65 [expr {$latch_p_y - 0.15}] 2.13 [expr {$latch_p_y + 0.15}]

strip 1.78 2.0 [expr {$latch_n_y + 0.16}]
via1_at 1.78 $latch_n_y
via1_at 2.5 6.13
rect m2 2.35 [expr {$latch_n_y - 0.15}] 2.65 6.29
gate_stub 1 0.8 $latch_n_y
gate_tap 0.8 $latch_n_y
via1_at 0.8 $latch_n_y
gate_stub -2 -2.2 $latch_n_y
gate_tap -2.2 $latch_n_y
via1_at -2.2 $latch_n_y
rect m2 -2.33 [expr {$latch_n_y - 0.15}] 2.65 [expr {$latch_n_y + 0.15}]

# shared pull-up node over the PMOS row
foreach x {-3.22 -0.22 3.22} {
    strip $x 7.5 [expr {$latch_up_y + 0.16}]
    via1_at $x $latch_up_y
}
rect m2 -3.35 [expr {$latch_up_y - 0.15}] 3.35 [expr {$latch_up_y + 0.15}]

# SWITCH GATE WIRES
# Each output rises in met1 from its buffer and changes to met2 above the pull-up node, so
# that it reaches the top edge at x = 1.21, where the core's gate wire comes down.
foreach side {-1 1} {
    set x [expr {$side * 1.22}]
    set exit [expr {$side * 1.21}]
    strip $x $p_bottom 8.56
    via1_at $x 8.4
    rect m2 [expr {$exit - 0.19}] 8.24 [expr {$exit + 0.19}] $top_edge
}

# CLOCK AND DATA INPUTS
# CLK reaches clkb_n's gate from below the NMOS, where the source strips leave room, through
# a via stack on the lower edge of its strip.
set clk_tap_y 2.05
rect li -6.165 [expr {$clk_tap_y - 0.085}] -5.695 [expr {$n_top - 0.64 - 0.19}]
gate_tap -5.78 $clk_tap_y
via1_at -5.78 $clk_tap_y
via via2 -5.92 [expr {$clk_tap_y - 0.14}] -5.64 [expr {$clk_tap_y + 0.14}]
rect m3 -$half_width [expr {$clk_y - 0.2}] $half_width [expr {$clk_y + 0.2}]

# D rises in met2 over the stacked master NMOS to the gate wire of min_pd and min_pu.
set d_y 3.7
rect m2 -5.15 0 -4.85 0.5
rect m2 -5.15 0.2 -4.49 0.5
rect m2 -4.75 0.2 -4.49 [expr {$d_y + 0.16}]
gate_stub -5 -4.62 $d_y
gate_tap -4.62 $d_y
via1_at -4.62 $d_y

# PINS
label_at D m2 -5.15 0 -4.85 0.5
label_at CLK m3 -6.84 [expr {$clk_y - 0.2}] -5.84 [expr {$clk_y + 0.2}]
label_at SWP m2 -1.4 [expr {$top_edge - 0.5}] -1.02 $top_edge
label_at SWN m2 1.02 [expr {$top_edge - 0.5}] 1.4 $top_edge
label_at VDDD m1 -6.84 9.04 -5.84 9.52
label_at VSS m1 -6.84 0 -5.84 0.48

file mkdir build/layout
gds write build/layout/driver.gds
