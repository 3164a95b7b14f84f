source layout/common.tcl

set width 69.0
set height 66.0
set vbc_y 5.1
set vbp_y 7.6
set rail_y 32.15

cellname create bias
load bias

# MIRROR
# The order puts the centroids of all three devices at the middle of the row.
set order {dummy in sinkp sinkc sinkc sinkp in in sinkp sinkc sinkc sinkp in dummy}
set finger_pitch 3.0
set mirror_x 5.0
set mirror_y 7.5
set gate_y [expr {$mirror_y + 5.11}]
set strip_top [expr {$mirror_y + 4.835}]

proc finger_x {index} {
    expr {$::mirror_x + $index * $::finger_pitch}
}

for {set index 0} {$index < 14} {incr index} {
    set role [lindex $order $index]
    set x [finger_x $index]
    device finger$index $x $mirror_y sky130_fd_pr__nfet_01v8 w 10 l 2 nf 1 guard 0 botc 0

    # sources down to the ring
    rect m1 [expr {$x - 1.26}] 0.25 [expr {$x - 1.03}] 2.5
    switch $role {
        dummy {
            rect m1 [expr {$x + 1.03}] 0.25 [expr {$x + 1.26}] 2.5
            rect m1 [expr {$x - 1.26}] [expr {$strip_top - 0.2}] [expr {$x - 0.9}] [expr {$gate_y + 0.115}]
        }
        in {
            rect m1 [expr {$x + 0.9}] [expr {$strip_top - 0.2}] [expr {$x + 1.26}] [expr {$gate_y + 0.115}]
        }
        sinkp {
            via via1 [expr {$x + 1.015}] [expr {$vbp_y - 0.4}] [expr {$x + 1.275}] [expr {$vbp_y + 0.4}]
        }
        sinkc {
            via via1 [expr {$x + 1.015}] [expr {$vbc_y - 0.4}] [expr {$x + 1.275}] [expr {$vbc_y + 0.4}]
        }
    }
}

# gate strap and drain tracks
rect m1 [expr {[finger_x 1] - 0.98}] [expr {$gate_y - 0.115}] [expr {[finger_x 12] + 0.98}] [expr {$gate_y + 0.115}]
rect m2 0.1 [expr {$vbp_y - 0.6}] 46.4 [expr {$vbp_y + 0.6}]
rect m2 0.1 [expr {$vbc_y - 0.6}] 47.8 [expr {$vbc_y + 0.6}]

# IBIAS up to the top edge
set ibias_x 7.5
rect m1 [expr {$ibias_x - 0.2}] [expr {$gate_y - 0.115}] [expr {$ibias_x + 0.2}] 13.9
via via1 [expr {$ibias_x - 0.13}] 13.5 [expr {$ibias_x + 0.13}] 13.76
rect m2 [expr {$ibias_x - 0.2}] 13.44 [expr {$ibias_x + 0.2}] [expr {$height - 0.8}]

# ENABLE AND POWER-DOWN
set nrow_y 17.0
set prow_y 24.0
set inv1_x 14.5
set inv2_x 19.5
set off_x 10.5
device inv1n $inv1_x $nrow_y sky130_fd_pr__nfet_01v8 w 0.42 l 1 viagl 100
device inv1p $inv1_x $prow_y sky130_fd_pr__pfet_01v8 w 0.42 l 1 viagl 100
device inv2n $inv2_x $nrow_y sky130_fd_pr__nfet_01v8 w 0.42 l 1 viagl 100
device inv2p $inv2_x $prow_y sky130_fd_pr__pfet_01v8 w 0.84 l 1 viagl 100
device off $off_x $nrow_y sky130_fd_pr__nfet_01v8 w 4 l 1 viagr 100
device pullc 34.0 $prow_y sky130_fd_pr__pfet_01v8_hvt w 1 l 0.5 viagl 100
device cdiode 38.0 $prow_y sky130_fd_pr__pfet_01v8_lvt w 2.2 l 0.5 viagl 100
device pullp 42.0 $prow_y sky130_fd_pr__pfet_01v8_hvt w 1 l 0.5 viagl 100

# sources to the guard rings
foreach x [list $inv1_x $inv2_x] {
    foreach y [list $nrow_y $prow_y] {
        rect m1 [expr {$x - 1.2}] [expr {$y - 0.21}] [expr {$x - 0.6}] [expr {$y + 0.21}]
    }
}
rect m1 [expr {$off_x + 0.6}] [expr {$nrow_y - 2.0}] [expr {$off_x + 1.2}] [expr {$nrow_y + 2.0}]
foreach x {34.0 42.0} {
    rect m1 [expr {$x - 0.95}] [expr {$prow_y - 0.5}] [expr {$x - 0.4}] [expr {$prow_y + 0.5}]
}
rect m1 37.05 [expr {$prow_y - 1.1}] 37.6 [expr {$prow_y + 1.1}]

# VSS bus down to the last dummy
set vss_y 15.2
rect m2 [expr {$off_x + 0.9}] [expr {$vss_y - 0.3}] 45.34 [expr {$vss_y + 0.3}]
rect m2 44.96 10.74 45.34 [expr {$vss_y + 0.3}]
via via1 45.02 10.8 45.28 11.2
via via1 [expr {$off_x + 1.085}] [expr {$vss_y - 0.13}] [expr {$off_x + 1.345}] [expr {$vss_y + 0.13}]
foreach x [list $inv1_x $inv2_x] {
    set guard [expr {$x - 1.215}]
    via via1 [expr {$guard - 0.13}] 16.17 [expr {$guard + 0.13}] 16.43
    rect m2 [expr {$guard - 0.19}] $vss_y [expr {$guard + 0.19}] 16.49
}

# VDDA risers and bus to the top rail
foreach {guard y} [list [expr {$inv1_x - 1.215}] 24.7 [expr {$inv2_x - 1.215}] 24.7 33.035 25.03 37.035 24.7 41.035 25.03] {
    via via1 [expr {$guard - 0.13}] [expr {$y - 0.13}] [expr {$guard + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$guard - 0.19}] [expr {$y - 0.19}] [expr {$guard + 0.19}] [expr {$rail_y + 0.3}]
    via via2 [expr {$guard - 0.14}] [expr {$rail_y - 0.14}] [expr {$guard + 0.14}] [expr {$rail_y + 0.14}]
}
rect m2 [expr {$inv1_x - 1.405}] [expr {$rail_y - 0.25}] 65.4 [expr {$rail_y + 0.25}]

# EN from the bottom edge to the first gates
set en_x 2.05
rect m1 [expr {$en_x - 0.15}] 0.8 [expr {$en_x + 0.15}] 22.5
rect m1 [expr {$en_x - 0.15}] 22.2 [expr {$inv1_x + 0.2}] 22.5
foreach x [list $inv1_x $inv2_x] {
    rect m1 [expr {$x - 0.2}] [expr {$nrow_y + 0.37}] [expr {$x + 0.2}] [expr {$prow_y - 0.415}]
}

# ENB
set enb_y 21.2
foreach y [list $nrow_y $prow_y] {
    via via1 [expr {$inv1_x + 0.515}] [expr {$y - 0.13}] [expr {$inv1_x + 0.775}] [expr {$y + 0.13}]
}
rect m2 [expr {$inv1_x + 0.455}] $nrow_y [expr {$inv1_x + 0.835}] $prow_y
rect m2 [expr {$off_x - 0.2}] [expr {$enb_y - 0.2}] [expr {$inv2_x + 0.2}] [expr {$enb_y + 0.2}]
via via1 [expr {$inv2_x - 0.13}] [expr {$enb_y - 0.13}] [expr {$inv2_x + 0.13}] [expr {$enb_y + 0.13}]
via via1 [expr {$off_x - 0.13}] [expr {$enb_y - 0.13}] [expr {$off_x + 0.13}] [expr {$enb_y + 0.13}]
rect m1 [expr {$off_x - 0.2}] [expr {$nrow_y + 2.16}] [expr {$off_x + 0.2}] [expr {$enb_y + 0.19}]

# ENA to the pull-up gates
set ena_y 20.2
foreach y [list $nrow_y $prow_y] {
    via via1 [expr {$inv2_x + 0.515}] [expr {$y - 0.13}] [expr {$inv2_x + 0.775}] [expr {$y + 0.13}]
}
rect m2 [expr {$inv2_x + 0.455}] $nrow_y [expr {$inv2_x + 0.835}] $prow_y
rect m2 [expr {$inv2_x + 0.455}] [expr {$ena_y - 0.2}] 42.2 [expr {$ena_y + 0.2}]
foreach x {34.0 42.0} {
    via via1 [expr {$x - 0.13}] [expr {$ena_y - 0.13}] [expr {$x + 0.13}] [expr {$ena_y + 0.13}]
    rect m1 [expr {$x - 0.2}] [expr {$ena_y - 0.19}] [expr {$x + 0.2}] [expr {$prow_y - 0.705}]
}

# pull-down drain to IBIAS
via via1 [expr {$off_x - 0.775}] [expr {$nrow_y - 0.13}] [expr {$off_x - 0.515}] [expr {$nrow_y + 0.13}]
rect m2 [expr {$ibias_x - 0.2}] [expr {$nrow_y - 0.2}] [expr {$off_x - 0.455}] [expr {$nrow_y + 0.2}]

# VBC diode and pull-up, with a hop under VBP
rect m1 38.0 [expr {$prow_y - 1.535}] 38.51 [expr {$prow_y - 1.0}]
foreach x {34.395 38.395} {
    via via1 [expr {$x - 0.13}] [expr {$prow_y - 0.13}] [expr {$x + 0.13}] [expr {$prow_y + 0.13}]
    rect m2 [expr {$x - 0.2}] 21.5 [expr {$x + 0.2}] [expr {$prow_y + 0.19}]
}
rect m2 34.195 21.5 45.6 21.9
via via1 45.27 21.57 45.53 21.83
rect m1 45.21 21.5 47.66 21.9
via via1 47.47 21.57 47.73 21.83
rect m2 47.4 [expr {$vbc_y - 0.6}] 47.8 23.0

# VBP pull-up drain
via via1 42.265 [expr {$prow_y - 0.13}] 42.525 [expr {$prow_y + 0.13}]
rect m2 42.2 [expr {$prow_y - 0.19}] 42.6 25.4
rect m2 42.2 24.8 53.5 25.4
rect m2 46.0 [expr {$vbp_y - 0.6}] 46.4 25.4

# REPLICA
# The source, cascode and switch stand as in the unit cell, so the cell's own wiring
# offsets apply.
set replica_x 56.5
set source_y 7.5
set cascode_y [expr {$source_y + 11.0}]
set switch_y 28.2

proc at {dx dy} {
    list [expr {$::replica_x + $dx}] [expr {$::source_y + $dy}]
}

# The source is six single fingers, each with its own diffusions and VDDA on its right, where the
# cell shares them. Shared diffusions alternate, so the extraction lists half the fingers with
# drain and source swapped, and with the replica's fingers so mixed ngspice stepped gmin at about
# half the points of every DC sweep (doc/failures/replica-finger-orientation.md).
set source_pitch 2.74
set source_dx {-6.85 -4.11 -1.37 1.37 4.11 6.85}
foreach dx $source_dx {
    device source[lsearch $source_dx $dx] [expr {$replica_x + $dx}] $source_y sky130_fd_pr__pfet_01v8 w 9 l 1.8 nf 1 guard 0
}
# The cascode is two single fingers for the same reason as the source: at 31.4 uA, slow, -40 C its
# two shared-diffusion fingers, written both ways round, made ngspice step gmin at every point.
foreach dx {-0.8 0.8} {
    device cascode[expr {$dx < 0 ? 0 : 1}] [expr {$replica_x + $dx}] $cascode_y sky130_fd_pr__pfet_01v8_lvt w 8 l 0.5 nf 1 guard 0
}
rect nwell [expr {$replica_x - 1.52}] [expr {$cascode_y - 4.5}] [expr {$replica_x + 2.25}] [expr {$cascode_y + 4.5}]
# n-well tap within reach of the cascode's diffusion, on VDDA
rect nsd [expr {$replica_x + 1.65}] [expr {$cascode_y - 3.5}] [expr {$replica_x + 2.05}] [expr {$cascode_y + 3.5}]
rect nsc [expr {$replica_x + 1.765}] [expr {$cascode_y - 3.2}] [expr {$replica_x + 1.935}] [expr {$cascode_y + 3.2}]
rect li [expr {$replica_x + 1.65}] [expr {$cascode_y - 3.5}] [expr {$replica_x + 2.05}] [expr {$cascode_y + 3.5}]
rect mcon [expr {$replica_x + 1.765}] [expr {$cascode_y - 3.2}] [expr {$replica_x + 1.935}] [expr {$cascode_y + 3.2}]
rect m1 [expr {$replica_x + 1.65}] [expr {$cascode_y - 3.5}] [expr {$replica_x + 2.05}] [expr {$cascode_y + 3.5}]
rect m1 [expr {$replica_x + 1.65}] [expr {$cascode_y - 0.2}] 65.3 [expr {$cascode_y + 0.2}]
via via1 64.87 [expr {$cascode_y - 0.13}] 65.13 [expr {$cascode_y + 0.13}]
# The switch is two single fingers too, VBP on their right: written both ways round its fingers made
# ngspice step gmin at 154 of 256 points of the model bench's sweep at typical, sample 10.
foreach dx {-0.7 0.7} {
    device switch[expr {$dx < 0 ? 0 : 1}] [expr {$replica_x + $dx}] $switch_y sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 1 guard 0
}
# its own n-well on RX, with a tap on the left
rect nwell [expr {$replica_x - 2.03}] [expr {$switch_y - 2.5}] [expr {$replica_x + 1.345}] [expr {$switch_y + 2.5}]
rect nsd [expr {$replica_x - 1.85}] [expr {$switch_y - 1.6}] [expr {$replica_x - 1.45}] [expr {$switch_y + 1.6}]
rect nsc [expr {$replica_x - 1.735}] [expr {$switch_y - 1.4}] [expr {$replica_x - 1.565}] [expr {$switch_y + 1.4}]
rect li [expr {$replica_x - 1.85}] [expr {$switch_y - 1.6}] [expr {$replica_x - 1.45}] [expr {$switch_y + 1.6}]
rect mcon [expr {$replica_x - 1.735}] [expr {$switch_y - 1.4}] [expr {$replica_x - 1.565}] [expr {$switch_y + 1.4}]
rect m1 [expr {$replica_x - 1.85}] [expr {$switch_y - 1.6}] [expr {$replica_x - 1.45}] [expr {$switch_y + 1.6}]
rect nwell {*}[at -1.625 4.8] {*}[at 1.625 6.6]

# source fingers to VDDA (right) and RS (left), and the n-well tap beside them
rect m2 {*}[at -8.3 -4.3] 65.4 [expr {$source_y - 0.9}]
rect m2 {*}[at -8.1 0.9] {*}[at 6.0 1.9]
foreach dx $source_dx {
    via via1 {*}[at [expr {$dx + 1.045 - 0.13}] -4.2] {*}[at [expr {$dx + 1.045 + 0.13}] -1.0]
    via via1 {*}[at [expr {$dx - 1.045 - 0.13}] 1.0] {*}[at [expr {$dx - 1.045 + 0.13}] 1.8]
}
rect nwell {*}[at 8.0 -4.6] {*}[at 9.05 4.6]
rect nsd {*}[at 8.35 -4.0] {*}[at 8.85 4.0]
rect nsc {*}[at 8.515 -3.6] {*}[at 8.685 3.6]
rect li {*}[at 8.35 -4.0] {*}[at 8.85 4.0]
rect mcon {*}[at 8.515 -3.6] {*}[at 8.685 3.6]
rect m1 {*}[at 8.35 -4.0] {*}[at 8.85 4.0]
via via1 {*}[at 8.47 -3.0] {*}[at 8.73 -1.0]
rect m2 64.6 [expr {$source_y - 4.3}] 65.4 [expr {$rail_y + 0.3}]
via via2 64.86 [expr {$rail_y - 0.14}] 65.14 [expr {$rail_y + 0.14}]

# source gate and the switch drains on VBP
rect m1 {*}[at -7.73 4.705] {*}[at 7.73 4.935]
via via1 {*}[at -3.265 4.72] {*}[at -3.005 4.98]
set vbp_x [expr {$replica_x - 3.2}]
rect m2 [expr {$vbp_x - 0.2}] [expr {$source_y + 4.66}] [expr {$vbp_x + 0.2}] [expr {$switch_y + 1.2}]
foreach dx {-0.38 1.02} {
    via via1 [expr {$replica_x + $dx - 0.13}] [expr {$switch_y + 0.87}] [expr {$replica_x + $dx + 0.13}] [expr {$switch_y + 1.13}]
}
rect m2 [expr {$vbp_x - 0.2}] [expr {$switch_y + 0.8}] [expr {$replica_x + 1.21}] [expr {$switch_y + 1.2}]

# RS up to the cascode
rect m2 [expr {$replica_x - 0.15}] [expr {$source_y + 0.9}] [expr {$replica_x + 0.15}] [expr {$cascode_y - 3.1}]
rect m2 [expr {$replica_x - 1.45}] [expr {$cascode_y - 3.7}] [expr {$replica_x + 0.6}] [expr {$cascode_y - 3.0}]
foreach dx {-1.195 0.405} {
    via via1 [expr {$replica_x + $dx - 0.13}] [expr {$cascode_y - 3.6}] [expr {$replica_x + $dx + 0.13}] [expr {$cascode_y - 3.1}]
}

# cascode gate on VBC
rect m1 51.7 [expr {$cascode_y + 4.205}] [expr {$replica_x + 1.03}] [expr {$cascode_y + 4.435}]
via via1 51.77 [expr {$cascode_y + 4.19}] 52.03 [expr {$cascode_y + 4.45}]
rect m2 47.4 [expr {$cascode_y + 4.1}] 52.09 [expr {$cascode_y + 4.5}]

# RX to the switch source and its well
rect m2 [expr {$replica_x - 0.6}] [expr {$cascode_y + 1.6}] [expr {$replica_x + 1.45}] [expr {$cascode_y + 2.4}]
foreach dx {-0.405 1.195} {
    via via1 [expr {$replica_x + $dx - 0.13}] [expr {$cascode_y + 1.7}] [expr {$replica_x + $dx + 0.13}] [expr {$cascode_y + 2.3}]
}
rect m2 [expr {$replica_x - 0.15}] [expr {$cascode_y + 1.6}] [expr {$replica_x + 0.15}] [expr {$switch_y - 0.8}]
rect m2 [expr {$replica_x - 1.85}] [expr {$switch_y - 1.2}] [expr {$replica_x + 0.57}] [expr {$switch_y - 0.8}]
foreach dx {-1.65 -1.02 0.38} {
    via via1 [expr {$replica_x + $dx - 0.13}] [expr {$switch_y - 1.13}] [expr {$replica_x + $dx + 0.13}] [expr {$switch_y - 0.87}]
}

# switch gate up to the ring
rect m1 [expr {$replica_x - 0.93}] [expr {$switch_y - 2.435}] [expr {$replica_x + 0.93}] [expr {$switch_y - 2.205}]
rect m1 [expr {$replica_x - 0.93}] [expr {$switch_y + 2.205}] [expr {$replica_x + 0.93}] [expr {$switch_y + 2.435}]
rect m1 [expr {$replica_x - 0.2}] [expr {$switch_y + 2.205}] [expr {$replica_x + 0.2}] [expr {$height - 0.25}]

# DECOUPLING
# The plates stand 1.5 um apart, so each bottom plate meets VDDA only at the rail.
set cap_y 16.2
set capbp_x 18.93
set capbc_x [expr {$capbp_x + 33.36}]
device capbp $capbp_x $cap_y sky130_fd_pr__cap_mim_m3_1 w 30 l 30
device capbc $capbc_x $cap_y sky130_fd_pr__cap_mim_m3_1 w 30 l 30
rect m3 3.0 31.4 68.22 33.0

# A second VBP capacitor above the first, clear of the VBC route on metal4. At the slow corner the
# extracted bias gave 61.9 mV/V of 10 MHz ripple gain with one, and 57.5 mV/V with two as drawn
# (doc/failures/bias-ripple-extracted.md). Its bottom plate joins the VDDA strip below.
set cap2_y 49.8
device capbp2 $capbp_x $cap2_y sky130_fd_pr__cap_mim_m3_1 w 30 l 30
rect m3 3.0 32.9 [expr {$capbp_x + 15.0}] 35.0

# VBP plate to the left edge, and up the edge on metal3 to the second plate
rect m4 1.05 [expr {$vbp_y - 0.6}] 3.6 [expr {$vbp_y + 0.6}]
rect m3 1.3 [expr {$vbp_y - 0.6}] 1.8 [expr {$cap2_y + 0.6}]
stack 3 4 1.42 [expr {$cap2_y - 0.16}] 1.74 [expr {$cap2_y + 0.16}]
rect m4 1.05 [expr {$cap2_y - 0.6}] 4.2 [expr {$cap2_y + 0.6}]
stack 3 4 1.2 [expr {$vbp_y - 0.16}] 1.52 [expr {$vbp_y + 0.16}]
via via2 0.4 [expr {$vbp_y - 0.14}] 0.68 [expr {$vbp_y + 0.14}]

# VBC plate over the top and down the left edge
rect m4 40.0 30.8 42.0 34.2
rect m4 0.1 33.2 42.0 34.2
rect m4 0.1 [expr {$vbc_y - 0.6}] 0.7 34.2
stack 3 4 0.24 [expr {$vbc_y - 0.16}] 0.56 [expr {$vbc_y + 0.16}]
via via2 1.2 [expr {$vbc_y - 0.14}] 1.48 [expr {$vbc_y + 0.14}]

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

tap_side 0 0 $width 0.5
tap_side 0 [expr {$height - 0.5}] $width $height
tap_side 0 0 0.5 $height
tap_side [expr {$width - 0.5}] 0 $width $height

# PINS
label_at VBP m3 0.1 [expr {$vbp_y - 0.8}] 1.8 [expr {$vbp_y + 0.8}]
label_at VBC m3 0.1 [expr {$vbc_y - 0.8}] 1.8 [expr {$vbc_y + 0.8}]
label_at IBIAS m2 [expr {$ibias_x - 0.3}] [expr {$height - 1.8}] [expr {$ibias_x + 0.3}] [expr {$height - 0.8}]
rect m3 44.0 31.4 46.0 [expr {$height - 0.8}]
label_at VDDA m3 44.0 [expr {$height - 2.8}] 46.0 [expr {$height - 0.8}]
label_at EN m1 [expr {$en_x - 0.25}] 0.8 [expr {$en_x + 0.25}] 1.8
label_at VSS m1 30.0 0 32.0 0.5

file mkdir build/layout
gds write build/layout/bias.gds
