source layout/common.tcl

set width 76.1
set height 88.5
set vbc_y 5.1
set vbp_y 7.6

cellname create bias
load bias

# NMOS MIRROR
# Two rows of single fingers with their own diffusions, every finger with its drain on the right,
# because fingers that share diffusions alternate and ngspice then steps gmin through the DC
# sweeps (doc/failures/replica-finger-orientation.md). The sink orders put the three sinks'
# centroids at the middle of each row. The cascode rows are mirror images, so the input and the
# replica cascode share a centroid across the two rows. Dummies close both ends of every row.
# Each cascode drain on VBP faces another replica cascode or a wide gap, because VBP follows
# VDDA and its coupling into the input branch or VSS raises the ripple gain.
set sink_order {dummy in sinkp sinkc sinkc sinkp in in sinkp sinkc sinkc sinkp in dummy}
set cascode_orders {
    {dummy casp casp casp in in in dummy}
    {dummy in in in casp casp casp dummy}
}
set sink_pitch 2.9
set cascode_pitch 1.7
set cascode_gap 1.3
set sink_x 3.2
set cascode_x 44.8
set row_y {56.0 77.5}

# columns right of the mirror: VBC and VBP down to the replica, then the pull-down and the
# cascode gate's branch
set vbc_x 60.9
set vbp_x 61.6
set off_x 64.8
set vcnsource_x 65.0

# The rows face each other across a substrate tap, gate contacts inwards. A drain has metal1
# only over the few um where its track crosses, so that its strap adds little capacitance to the
# gate and the substrate. The generator names the right diffusion of a single finger its source.
set sink_metal {dummy {} in {viasrc -15} sinkp {viasrc 15} sinkc {viasrc +15}}
set cascode_metal {
    {dummy {} in {viasrc -15 viadrn -35} casp {viasrc 15 viadrn +35}}
    {dummy {} in {viasrc +15 viadrn +35} casp {viasrc 15 viadrn -35}}
}

# Tracks on metal2, from the middle of the diffusion. VBP keeps to the middle of each row, away
# from the cascodes' gate strap and the ring. The lower row's IBIAS track to the pull-down runs
# between VBP and INS.
set sink_track {VBC -8.4 SINKP 0.0 INS 8.4}
set cascode_track {
    {VBC -8.4 SINKP -4.5 VBP 0.0 OFF 2.2 INS 4.5 IBIAS 8.4}
    {IBIAS -8.4 INS -4.5 VBP 0.0 SINKP 4.5}
}
set gap_column {SINKP 42.65 INS 43.25 IBIAS 43.85}

proc diffusion_y {row} {
    expr {[lindex $::row_y $row] + ($row ? 0.155 : -0.155)}
}

proc track_y {row net {part cascode}} {
    set tracks [expr {$part eq "sink" ? $::sink_track : [lindex $::cascode_track $row]}]
    expr {[diffusion_y $row] + [dict get $tracks $net]}
}

proc sink_finger_x {index} {
    expr {$::sink_x + $index * $::sink_pitch}
}

proc cascode_finger_x {index} {
    expr {$::cascode_x + $index * $::cascode_pitch + (($index > 3) + ($index > 6)) * $::cascode_gap}
}

set lower_tap_y [expr {[lindex $row_y 0] - 10.75}]
set middle_tap_y [expr {[lindex $row_y 0] + 10.725}]
set strap_low [expr {[lindex $row_y 0] + 10.005}]
set strap_high [expr {[lindex $row_y 1] - 10.005}]
set ring_top [expr {$height - 0.25}]

# Sources and dummies run to VSS, downwards to the tap under the lower row and upwards to the
# ring over the upper row.
proc to_vss {row x1 x2} {
    set y [lindex $::row_y $row]
    if {$row} {
        rect m1 $x1 [expr {$y + 10.0}] $x2 $::ring_top
    } else {
        rect m1 $x1 $::lower_tap_y $x2 [expr {$y - 10.0}]
    }
}

# A dummy's gate joins the middle tap on local interconnect.
proc dummy_gate {row x half} {
    set y [lindex $::row_y $row]
    if {$row} {
        rect li [expr {$x - $half}] $::middle_tap_y [expr {$x + $half}] [expr {$y - 10.1}]
    } else {
        rect li [expr {$x - $half}] [expr {$y + 10.1}] [expr {$x + $half}] $::middle_tap_y
    }
}

proc drop {net row x part} {
    set y [track_y $row $net $part]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

foreach row {0 1} {
    set y [lindex $row_y $row]
    set contacts [expr {$row ? {topc 0 botc 1} : {topc 1 botc 0}}]

    for {set index 0} {$index < 14} {incr index} {
        set role [lindex $sink_order $index]
        set x [sink_finger_x $index]
        device sink${row}_$index $x $y sky130_fd_pr__nfet_01v8 w 20 l 2 nf 1 guard 0 {*}$contacts {*}[dict get $sink_metal $role]
        if {$role eq "dummy"} {
            to_vss $row [expr {$x - 1.26}] [expr {$x + 1.26}]
            dummy_gate $row $x 0.5
            continue
        }
        to_vss $row [expr {$x - 1.26}] [expr {$x - 1.03}]
        drop [dict get {in INS sinkp SINKP sinkc VBC} $role] $row [expr {$x + 1.145}] sink
    }

    set order [lindex $cascode_orders $row]
    for {set index 0} {$index < 8} {incr index} {
        set role [lindex $order $index]
        set x [cascode_finger_x $index]
        device cascode${row}_$index $x $y sky130_fd_pr__nfet_01v8 w 20 l 0.7 nf 1 guard 0 {*}$contacts {*}[dict get [lindex $cascode_metal $row] $role]
        switch $role {
            dummy {
                to_vss $row [expr {$x - 0.61}] [expr {$x + 0.61}]
                dummy_gate $row $x 0.3
            }
            in {
                drop INS $row [expr {$x - 0.495}] cascode
                drop IBIAS $row [expr {$x + 0.495}] cascode
            }
            casp {
                drop SINKP $row [expr {$x - 0.495}] cascode
                drop VBP $row [expr {$x + 0.495}] cascode
            }
        }
    }
}

# substrate taps under the lower row and between the rows
set tap_end [expr {[cascode_finger_x 7] + 0.7}]
foreach {y metal} [list $lower_tap_y 1 $middle_tap_y 0] {
    rect psd 0 [expr {$y - 0.25}] $tap_end [expr {$y + 0.25}]
    rect li 0 [expr {$y - 0.2}] $tap_end [expr {$y + 0.2}]
    rect psc 0.6 [expr {$y - 0.085}] [expr {$tap_end - 0.4}] [expr {$y + 0.085}]
    if {$metal} {
        rect m1 0 [expr {$y - 0.25}] $tap_end [expr {$y + 0.25}]
        rect mcon 0.6 [expr {$y - 0.085}] [expr {$tap_end - 0.4}] [expr {$y + 0.085}]
    }
}

# Gate straps cross the middle tap on metal1, sinks on IBIAS and cascodes on VCN. Each stops
# short of the dummies and leaves on metal2.
set strap_mid [expr {($strap_low + $strap_high) / 2.0}]
rect m1 [expr {[sink_finger_x 1] - 0.98}] $strap_low [expr {[sink_finger_x 12] + 0.98}] $strap_high
rect m1 [expr {[cascode_finger_x 1] - 0.33}] $strap_low [expr {[cascode_finger_x 6] + 0.33}] $strap_high
set ibias_x [dict get $gap_column IBIAS]
set vcn_x [expr {$vcnsource_x + 1.145}]
foreach {x1 x2} [list [sink_finger_x 12] $ibias_x [cascode_finger_x 6] $vcn_x] {
    via via1 [expr {$x1 - 0.13}] [expr {$strap_mid - 0.13}] [expr {$x1 + 0.13}] [expr {$strap_mid + 0.13}]
    rect m2 [expr {$x1 - 0.19}] [expr {$strap_mid - 0.19}] [expr {$x2 + 0.19}] [expr {$strap_mid + 0.19}]
}

# drain and source tracks, the sinks' and the cascodes' joined in the gap between them
set sink_left [expr {[sink_finger_x 0] - 1.3}]
set sink_right [expr {[sink_finger_x 13] + 1.3}]
set cascode_right [expr {[cascode_finger_x 7] + 0.7}]
foreach row {0 1} {
    foreach {net x1 x2} [list \
            VBC 0.1 [expr {$row ? $sink_right : $vcnsource_x + 0.5}] \
            INS [sink_finger_x 1] [expr {[dict get $gap_column INS] + 0.2}] \
            SINKP [sink_finger_x 2] [expr {[dict get $gap_column SINKP] + 0.2}]] {
        set y [track_y $row $net sink]
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    foreach {net x1 x2} [list \
            INS [expr {[dict get $gap_column INS] - 0.2}] $cascode_right \
            SINKP [expr {[dict get $gap_column SINKP] - 0.2}] $cascode_right \
            IBIAS [expr {$ibias_x - 0.2}] $cascode_right \
            VBP [cascode_finger_x 1] [expr {$vbp_x + 0.2}]] {
        set y [track_y $row $net]
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
}
set off_y [track_y 0 OFF]
rect m2 [expr {$ibias_x - 0.2}] [expr {$off_y - 0.2}] [expr {$off_x - 0.45}] [expr {$off_y + 0.2}]

# VSS on metal2 over the lower row of sinks, between its tracks, so that the VBC capacitor's
# bottom plate above, on VDDA, couples to VSS and not to the mirror's gate and input drains.
foreach {low high} {-10.0 -9.0 -7.8 -0.6 0.6 7.6} {
    set y1 [expr {[diffusion_y 0] + $low}]
    set y2 [expr {[diffusion_y 0] + $high}]
    set mid [expr {($y1 + $y2) / 2.0}]
    rect m2 [expr {$sink_left + 0.2}] $y1 [expr {$sink_right - 0.3}] $y2
    foreach index {0 1 4 7 10 13} {
        set x [expr {[sink_finger_x $index] - 1.145}]
        via via1 [expr {$x - 0.13}] [expr {$mid - 0.13}] [expr {$x + 0.13}] [expr {$mid + 0.13}]
    }
}

# the gap columns, IBIAS on to its pin
foreach net {IBIAS INS SINKP} {
    set x [dict get $gap_column $net]
    set points {}
    foreach row {0 1} {
        lappend points [track_y $row $net]
        if {$net ne "IBIAS"} {
            lappend points [track_y $row $net sink]
        }
    }
    if {$net eq "IBIAS"} {
        lappend points [track_y 0 OFF] $strap_mid [expr {$height - 1.2}]
    }
    set points [lsort -real $points]
    rect m1 [expr {$x - 0.15}] [expr {[lindex $points 0] - 0.19}] [expr {$x + 0.15}] [expr {[lindex $points end] + 0.19}]
    foreach y $points {
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}
rect m2 [expr {$ibias_x - 0.2}] [expr {$height - 1.4}] [expr {$ibias_x + 0.2}] [expr {$height - 0.8}]

# VBC up the left edge on metal4, from both rows
foreach row {0 1} {
    set y [track_y $row VBC sink]
    stack 2 4 0.24 [expr {$y - 0.16}] 0.56 [expr {$y + 0.16}]
    rect m3 0.15 [expr {$y - 0.3}] 0.65 [expr {$y + 0.3}]
}
rect m4 0.1 [expr {$vbc_y - 0.6}] 0.7 [expr {[track_y 1 VBC sink] + 0.3}]
stack 3 4 0.24 [expr {$vbc_y - 0.16}] 0.56 [expr {$vbc_y + 0.16}]

# VBP from both rows down past the mirror to the replica
set vbp_low 33.0
rect m1 [expr {$vbp_x - 0.15}] [expr {$vbp_low - 0.2}] [expr {$vbp_x + 0.15}] [expr {[track_y 1 VBP] + 0.19}]
foreach row {0 1} {
    set y [track_y $row VBP]
    via via1 [expr {$vbp_x - 0.13}] [expr {$y - 0.13}] [expr {$vbp_x + 0.13}] [expr {$y + 0.13}]
}

# VBP GATE CAPACITOR
# Two rows of five fingers of 20 um by 10 um, every terminal but the gate on VDDA, under the VBP
# capacitors. Fingers of 40 um would leave their middle out of the n-taps' latch-up reach. The
# gates are contacted only between the rows, away from the substrate ring and tap.
set gate_x 27.76
set gate_y {11.82 33.66}
device gatebp0 $gate_x [lindex $gate_y 0] sky130_fd_pr__pfet_01v8 w 20 l 10 nf 5 viagl 80 viagb 80 botc 0
device gatebp1 $gate_x [lindex $gate_y 1] sky130_fd_pr__pfet_01v8 w 20 l 10 nf 5 viagl 80 viagt 80 topc 0
set gate_low [expr {[lindex $gate_y 0] + 10.14}]
set gate_high [expr {[lindex $gate_y 1] - 10.14}]
foreach y [list $gate_low $gate_high] {
    rect m1 [expr {$gate_x - 25.56}] [expr {$y - 0.115}] [expr {$gate_x + 25.56}] [expr {$y + 0.115}]
}
foreach x {5.0 27.76 50.5} {
    rect m1 [expr {$x - 0.2}] $gate_low [expr {$x + 0.2}] $gate_high
}

# VBP from the gates out to the left edge and down to the pin on metal4
set gate_exit 1.6
via via1 2.37 [expr {$gate_low - 0.13}] 2.63 [expr {$gate_low + 0.13}]
rect m2 [expr {$gate_exit - 0.22}] [expr {$gate_low - 0.19}] 2.69 [expr {$gate_low + 0.19}]
stack 2 4 [expr {$gate_exit - 0.16}] [expr {$gate_low - 0.16}] [expr {$gate_exit + 0.16}] [expr {$gate_low + 0.16}]
rect m3 [expr {$gate_exit - 0.25}] [expr {$gate_low - 0.45}] [expr {$gate_exit + 0.25}] [expr {$gate_low + 0.45}]
rect m4 [expr {$gate_exit - 0.3}] [expr {$vbp_y - 0.6}] [expr {$gate_exit + 0.3}] [expr {$gate_low + 0.3}]

# Diffusions and rings to the capacitor plates above. Via2 may not stand under a MIM capacitor,
# so the straps rise in the gap between the two.
set ring_x [expr {$gate_x - 26.295}]
foreach y $gate_y {
    rect m2 [expr {$ring_x - 0.19}] [expr {$y - 0.3}] [expr {$gate_x + 25.9}] [expr {$y + 0.3}]
    foreach x [list $ring_x {*}[lmap dx {-25.725 -15.435 -5.145 5.145 15.435 25.725} {expr {$gate_x + $dx}}]] {
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}
foreach x {34.6 35.6} {
    rect m2 [expr {$x - 0.2}] 28.3 [expr {$x + 0.2}] [lindex $gate_y 1]
    foreach y [list [lindex $gate_y 0] 28.5] {
        via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# REPLICA
# The source, cascode and switch stand as in the unit cell, so the cell's own wiring
# offsets apply.
set replica_x 65.5
set source_y 7.5
set cascode_y [expr {$source_y + 11.0}]
set switch_y 27.0

proc at {dx dy} {
    list [expr {$::replica_x + $dx}] [expr {$::source_y + $dy}]
}

proc rx {dx} {
    expr {$::replica_x + $dx}
}

# The source is six single fingers, each with its own diffusions and VDDA on its right, where the
# cell shares them. Shared diffusions alternate, so the extraction lists half the fingers with
# drain and source swapped, and with the replica's fingers so mixed ngspice stepped gmin at about
# half the points of every DC sweep (doc/failures/replica-finger-orientation.md).
set source_dx {-6.85 -4.11 -1.37 1.37 4.11 6.85}
foreach dx $source_dx {
    device source[lsearch $source_dx $dx] [rx $dx] $source_y sky130_fd_pr__pfet_01v8 w 9 l 1.8 nf 1 guard 0
}
# The cascode is two single fingers for the same reason as the source: at 31.4 uA, slow, -40 C its
# two shared-diffusion fingers, written both ways round, made ngspice step gmin at every point.
foreach dx {-0.8 0.8} {
    device cascode[expr {$dx < 0 ? 0 : 1}] [rx $dx] $cascode_y sky130_fd_pr__pfet_01v8_lvt w 8 l 0.5 nf 1 guard 0
}
rect nwell [rx -1.52] [expr {$cascode_y - 4.5}] [rx 2.25] [expr {$cascode_y + 4.5}]
# n-well tap within reach of the cascode's diffusion, on VDDA
rect nsd [rx 1.65] [expr {$cascode_y - 3.5}] [rx 2.05] [expr {$cascode_y + 3.5}]
rect nsc [rx 1.765] [expr {$cascode_y - 3.2}] [rx 1.935] [expr {$cascode_y + 3.2}]
rect li [rx 1.65] [expr {$cascode_y - 3.5}] [rx 2.05] [expr {$cascode_y + 3.5}]
rect mcon [rx 1.765] [expr {$cascode_y - 3.2}] [rx 1.935] [expr {$cascode_y + 3.2}]
rect m1 [rx 1.65] [expr {$cascode_y - 3.5}] [rx 2.05] [expr {$cascode_y + 3.5}]
rect m1 [rx 1.65] [expr {$cascode_y - 0.2}] [rx 8.8] [expr {$cascode_y + 0.2}]
via via1 [rx 8.37] [expr {$cascode_y - 0.13}] [rx 8.63] [expr {$cascode_y + 0.13}]
# The switch is two single fingers too, VBP on their right: written both ways round its fingers made
# ngspice step gmin at 154 of 256 points of the model bench's sweep at typical, sample 10.
foreach dx {-0.7 0.7} {
    device switch[expr {$dx < 0 ? 0 : 1}] [rx $dx] $switch_y sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1 guard 0
}
# its own n-well on RX, with a tap on the left
rect nwell [rx -2.03] [expr {$switch_y - 1.7}] [rx 1.345] [expr {$switch_y + 1.7}]
rect nsd [rx -1.85] [expr {$switch_y - 0.9}] [rx -1.45] [expr {$switch_y + 0.9}]
rect nsc [rx -1.735] [expr {$switch_y - 0.7}] [rx -1.565] [expr {$switch_y + 0.7}]
rect li [rx -1.85] [expr {$switch_y - 0.9}] [rx -1.45] [expr {$switch_y + 0.9}]
rect mcon [rx -1.735] [expr {$switch_y - 0.7}] [rx -1.565] [expr {$switch_y + 0.7}]
rect m1 [rx -1.85] [expr {$switch_y - 0.9}] [rx -1.45] [expr {$switch_y + 0.9}]
rect nwell {*}[at -1.625 4.8] {*}[at 1.625 6.6]
# The source's n-well runs on past its gate contacts, where VBP would otherwise see the substrate.
rect nwell {*}[at -8.22 -6.5] {*}[at 8.22 -4.5]
rect nwell {*}[at -8.22 4.5] {*}[at 8.22 6.6]

# source fingers to VDDA (right) and RS (left), and the n-well tap beside them
rect m2 {*}[at -8.3 -4.3] [rx 8.9] [expr {$source_y - 0.9}]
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
rect m2 [rx 8.1] [expr {$source_y - 4.3}] [rx 8.9] 31.0
foreach y {2.0 12.0 22.0 30.0} {
    via via2 [rx 8.36] [expr {$y - 0.14}] [rx 8.64] [expr {$y + 0.14}]
}

# source gate and the switch drains on VBP, up to the capacitor plates
rect m1 {*}[at -7.73 4.705] {*}[at 7.73 4.935]
via via1 [expr {$vbp_x - 0.13}] [expr {$source_y + 4.72}] [expr {$vbp_x + 0.13}] [expr {$source_y + 4.98}]
rect m2 [expr {$vbp_x - 0.2}] [expr {$source_y + 4.66}] [expr {$vbp_x + 0.2}] [expr {$vbp_low + 0.22}]
foreach dx {-0.38 1.02} {
    via via1 [rx [expr {$dx - 0.13}]] [expr {$switch_y + 0.39}] [rx [expr {$dx + 0.13}]] [expr {$switch_y + 0.65}]
}
rect m2 [expr {$vbp_x - 0.2}] [expr {$switch_y + 0.32}] [rx 1.21] [expr {$switch_y + 0.72}]
stack 1 4 [expr {$vbp_x - 0.16}] [expr {$vbp_low - 0.16}] [expr {$vbp_x + 0.16}] [expr {$vbp_low + 0.16}]
rect m3 [expr {$vbp_x - 0.5}] [expr {$vbp_low - 0.22}] [expr {$vbp_x + 0.22}] [expr {$vbp_low + 0.22}]
rect m4 [expr {$vbp_x - 0.4}] 30.5 [expr {$vbp_x + 0.4}] [expr {$vbp_low + 0.28}]

# VBP and VBC run over their own strip of n-well on VDDA from the replica up to the mirror, so
# that their wiring couples to VDDA and not to the substrate.
rect nwell [expr {$vbc_x - 0.4}] [expr {$source_y + 4.9}] [expr {$vbp_x + 0.5}] 30.5
rect nwell [expr {$vbc_x - 0.6}] 30.0 [expr {$vbp_x + 1.3}] [expr {[track_y 1 VBP] + 1.0}]

# RS up to the cascode
rect m2 [rx -0.15] [expr {$source_y + 0.9}] [rx 0.15] [expr {$cascode_y - 3.1}]
rect m2 [rx -1.45] [expr {$cascode_y - 3.7}] [rx 0.6] [expr {$cascode_y - 3.0}]
foreach dx {-1.195 0.405} {
    via via1 [rx [expr {$dx - 0.13}]] [expr {$cascode_y - 3.6}] [rx [expr {$dx + 0.13}]] [expr {$cascode_y - 3.1}]
}

# cascode gate on VBC, which comes down from the mirror
rect m1 [expr {$vbc_x - 0.2}] [expr {$cascode_y + 4.205}] [rx 1.03] [expr {$cascode_y + 4.435}]
via via1 [expr {$vbc_x - 0.13}] [expr {$cascode_y + 4.19}] [expr {$vbc_x + 0.13}] [expr {$cascode_y + 4.45}]
rect m2 [expr {$vbc_x - 0.2}] [expr {$cascode_y + 4.1}] [expr {$vbc_x + 0.2}] [expr {[track_y 0 VBC sink] + 0.2}]

# RX to the switch source and its well
rect m2 [rx -0.6] [expr {$cascode_y + 1.6}] [rx 1.45] [expr {$cascode_y + 2.4}]
foreach dx {-0.405 1.195} {
    via via1 [rx [expr {$dx - 0.13}]] [expr {$cascode_y + 1.7}] [rx [expr {$dx + 0.13}]] [expr {$cascode_y + 2.3}]
}
rect m2 [rx -0.15] [expr {$cascode_y + 1.6}] [rx 0.15] [expr {$switch_y - 0.32}]
rect m2 [rx -1.85] [expr {$switch_y - 0.72}] [rx 0.57] [expr {$switch_y - 0.32}]
foreach dx {-1.65 -1.02 0.38} {
    via via1 [rx [expr {$dx - 0.13}]] [expr {$switch_y - 0.65}] [rx [expr {$dx + 0.13}]] [expr {$switch_y - 0.39}]
}

# switch gate across to the ring
set switch_gate [expr {$switch_y + 1.32}]
rect m1 [rx -0.93] [expr {$switch_gate - 0.115}] $width [expr {$switch_gate + 0.115}]
rect m1 [rx -0.93] [expr {$switch_y - 1.435}] [rx 0.93] [expr {$switch_y - 1.205}]

# ENABLE, POWER-DOWN AND CASCODE GATE
# The small devices stand right of the mirror. The enable lines cross the bias lines on metal3.
set pull_y 37.5
set pullp_x 65.0
set cdiode_x 68.0
set pullc_x 71.0
device pullp $pullp_x $pull_y sky130_fd_pr__pfet_01v8_hvt w 1 l 0.5 viagl 100
device cdiode $cdiode_x $pull_y sky130_fd_pr__pfet_01v8_lvt w 2.2 l 0.5 viagl 100
device pullc $pullc_x $pull_y sky130_fd_pr__pfet_01v8_hvt w 1 l 0.5 viagl 100
rect nwell [expr {$pullp_x - 1.23}] [expr {$pull_y - 1.6}] [expr {$pullc_x + 1.23}] [expr {$pull_y + 1.6}]
rect nwell [expr {$vbp_x + 1.2}] [expr {$pull_y - 1.6}] [expr {$pullp_x - 1.2}] [expr {$pull_y + 1.6}]

set vcn_y [expr {[track_y 0 VBC sink] - 1.195}]
set vcndiode_x 69.1
device vcnsource $vcnsource_x $vcn_y sky130_fd_pr__pfet_01v8_lvt w 1.75 l 2 viagl 100
rect nwell [expr {$vbp_x + 0.4}] [expr {$vcn_y - 1.97}] [expr {$vcnsource_x - 1.9}] [expr {$vcn_y + 1.97}]
device vcndiode $vcndiode_x $vcn_y sky130_fd_pr__nfet_01v8 w 1.8 l 1 viagr 100

device off $off_x $off_y sky130_fd_pr__nfet_01v8 w 4 l 1 viagr 100

set nrow_y [expr {[lindex $row_y 1] - 4.0}]
set prow_y [expr {$nrow_y + 7.0}]
set inv1_x 71.0
set inv2_x 67.0
device inv1n $inv1_x $nrow_y sky130_fd_pr__nfet_01v8 w 0.42 l 1 viagr 100
device inv1p $inv1_x $prow_y sky130_fd_pr__pfet_01v8 w 0.42 l 1 viagr 100
device inv2n $inv2_x $nrow_y sky130_fd_pr__nfet_01v8 w 0.42 l 1 viagr 100
device inv2p $inv2_x $prow_y sky130_fd_pr__pfet_01v8 w 0.84 l 1 viagr 100
rect nwell [expr {$inv2_x - 1.48}] [expr {$prow_y - 1.52}] [expr {$inv1_x + 1.48}] [expr {$prow_y + 1.52}]

# VDDA to the pull-ups and the diode on metal3
set vdda_x 73.3
rect m3 62.9 32.8 [expr {$vdda_x + 1.0}] 33.6
foreach x [list $pullp_x $cdiode_x $pullc_x] {
    set ring [expr {$x - 0.965}]
    rect m1 [expr {$ring - 0.115}] 33.0 [expr {$ring + 0.115}] [expr {$pull_y - 1.0}]
    stack 1 3 [expr {$ring - 0.16}] 33.04 [expr {$ring + 0.16}] 33.36
}
foreach x [list $pullp_x $pullc_x] {
    rect m1 [expr {$x - 0.95}] [expr {$pull_y - 0.5}] [expr {$x - 0.4}] [expr {$pull_y + 0.5}]
}
rect m1 [expr {$cdiode_x - 0.95}] [expr {$pull_y - 1.1}] [expr {$cdiode_x - 0.4}] [expr {$pull_y + 1.1}]

# VBP to its pull-up
via via1 [expr {$pullp_x + 0.265}] [expr {$pull_y - 0.13}] [expr {$pullp_x + 0.525}] [expr {$pull_y + 0.13}]
rect m2 [expr {$vbp_x - 0.19}] [expr {$pull_y - 0.19}] [expr {$pullp_x + 0.585}] [expr {$pull_y + 0.19}]
via via1 [expr {$vbp_x - 0.13}] [expr {$pull_y - 0.13}] [expr {$vbp_x + 0.13}] [expr {$pull_y + 0.13}]

# VBC to the diode and its pull-up, under the pull-ups
set vbc_low 34.6
rect m2 [expr {$vbc_x - 0.2}] [expr {$vbc_low - 0.2}] [expr {$pullc_x + 0.6}] [expr {$vbc_low + 0.2}]
foreach x [list $cdiode_x $pullc_x] {
    set drain [expr {$x + 0.395}]
    rect m2 [expr {$drain - 0.19}] [expr {$vbc_low - 0.2}] [expr {$drain + 0.19}] [expr {$pull_y + 0.19}]
    via via1 [expr {$drain - 0.13}] [expr {$pull_y - 0.13}] [expr {$drain + 0.13}] [expr {$pull_y + 0.13}]
}
rect m1 $cdiode_x [expr {$pull_y - 1.535}] [expr {$cdiode_x + 0.51}] [expr {$pull_y - 1.0}]

# cascode gate branch: VBC on the source's gate, VCN down from the mirror
via via1 [expr {$vcnsource_x - 0.13}] [expr {[track_y 0 VBC sink] - 0.13}] [expr {$vcnsource_x + 0.13}] [expr {[track_y 0 VBC sink] + 0.13}]
rect m2 [expr {$vcn_x - 0.19}] [expr {$vcn_y - 0.19}] [expr {$vcn_x + 0.19}] [expr {$strap_mid + 0.19}]
via via1 [expr {$vcn_x - 0.13}] [expr {$vcn_y - 0.13}] [expr {$vcn_x + 0.13}] [expr {$vcn_y + 0.13}]
set vcndiode_drain [expr {$vcndiode_x - 0.645}]
rect m2 $vcn_x [expr {$vcn_y - 0.19}] [expr {$vcndiode_drain + 0.19}] [expr {$vcn_y + 0.19}]
via via1 [expr {$vcndiode_drain - 0.13}] [expr {$vcn_y - 0.13}] [expr {$vcndiode_drain + 0.13}] [expr {$vcn_y + 0.13}]
rect m1 [expr {$vcndiode_drain - 0.115}] [expr {$vcn_y + 0.8}] [expr {$vcndiode_x - 0.3}] [expr {$vcn_y + 1.29}]

# sources of the branch to their rings, VDDA down to the pull-ups and VSS across to the ring
set vcnsource_ring [expr {$vcnsource_x - 1.715}]
rect m1 $vcnsource_ring [expr {$vcn_y - 0.3}] [expr {$vcnsource_x - 1.03}] [expr {$vcn_y + 0.3}]
rect m1 [expr {$vcnsource_ring - 0.115}] [expr {$pull_y + 1.0}] [expr {$vcnsource_ring + 0.115}] $vcn_y
rect m1 [expr {$vcnsource_ring - 0.115}] [expr {$pull_y + 1.0}] [expr {$pullp_x - 0.85}] [expr {$pull_y + 1.3}]
rect m1 [expr {$vcndiode_x + 0.53}] [expr {$vcn_y - 0.3}] [expr {$vcndiode_x + 1.33}] [expr {$vcn_y + 0.3}]
rect m1 [expr {$vcndiode_x + 1.1}] [expr {$vcn_y - 0.2}] $width [expr {$vcn_y + 0.2}]

# pull-down: IBIAS on its left, VSS on its right and across to the ring
via via1 [expr {$off_x - 0.775}] [expr {$off_y - 0.13}] [expr {$off_x - 0.515}] [expr {$off_y + 0.13}]
rect m1 [expr {$off_x + 0.53}] [expr {$off_y - 0.3}] [expr {$off_x + 1.33}] [expr {$off_y + 0.3}]
rect m1 [expr {$off_x + 1.1}] [expr {$off_y - 0.2}] $width [expr {$off_y + 0.2}]

# inverters: sources on the right, to their rings, VSS below the n row and VDDA above the p row
foreach x [list $inv1_x $inv2_x] {
    foreach y [list $nrow_y $prow_y] {
        rect m1 [expr {$x + 0.53}] [expr {$y - 0.21}] [expr {$x + 1.33}] [expr {$y + 0.21}]
    }
    set ring [expr {$x + 1.215}]
    rect m1 [expr {$ring - 0.115}] [expr {$nrow_y - 2.2}] [expr {$ring + 0.115}] $nrow_y
    rect m1 [expr {$ring - 0.115}] $prow_y [expr {$ring + 0.115}] [expr {$prow_y + 2.9}]
    # gates joined between the rows
    rect m1 [expr {$x - 0.2}] [expr {$nrow_y + 0.37}] [expr {$x + 0.2}] [expr {$prow_y - 0.415}]
}
rect m1 [expr {$inv2_x + 1.1}] [expr {$nrow_y - 2.2}] $width [expr {$nrow_y - 1.8}]
rect m1 [expr {$inv2_x + 1.1}] [expr {$prow_y + 2.5}] [expr {$vdda_x + 0.2}] [expr {$prow_y + 2.9}]
stack 1 3 [expr {$vdda_x - 0.16}] [expr {$prow_y + 2.54}] [expr {$vdda_x + 0.16}] [expr {$prow_y + 2.86}]

# outputs on the left
foreach x [list $inv1_x $inv2_x] {
    set out [expr {$x - 0.645}]
    foreach y [list $nrow_y $prow_y] {
        via via1 [expr {$out - 0.13}] [expr {$y - 0.13}] [expr {$out + 0.13}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$out - 0.19}] [expr {$nrow_y - 0.19}] [expr {$out + 0.19}] [expr {$prow_y + 0.19}]
}

# EN in from the right edge, ENB across to the second inverter
set gate_line [expr {($nrow_y + $prow_y) / 2.0}]
set en_x [expr {$width - 1.05}]
rect m2 [expr {$en_x - 0.15}] 0.8 [expr {$en_x + 0.15}] [expr {$gate_line + 0.19}]
rect m2 $inv1_x [expr {$gate_line - 0.19}] [expr {$en_x + 0.15}] [expr {$gate_line + 0.19}]
rect m2 [expr {$inv2_x - 0.19}] [expr {$gate_line - 0.19}] [expr {$inv1_x - 0.645}] [expr {$gate_line + 0.19}]
foreach x [list $inv1_x $inv2_x] {
    via via1 [expr {$x - 0.13}] [expr {$gate_line - 0.13}] [expr {$x + 0.13}] [expr {$gate_line + 0.13}]
}

# ENB down to the pull-down's gate
set enb_x [expr {$inv1_x - 0.645}]
set enb_y [expr {$off_y + 3.5}]
stack 2 3 [expr {$enb_x - 0.14}] [expr {$nrow_y - 0.14}] [expr {$enb_x + 0.14}] [expr {$nrow_y + 0.14}]
rect m3 [expr {$enb_x - 0.2}] [expr {$enb_y - 0.2}] [expr {$enb_x + 0.2}] [expr {$nrow_y + 0.2}]
rect m3 $off_x [expr {$enb_y - 0.2}] [expr {$enb_x + 0.2}] [expr {$enb_y + 0.2}]
stack 1 3 [expr {$off_x - 0.16}] [expr {$enb_y - 0.16}] [expr {$off_x + 0.16}] [expr {$enb_y + 0.16}]
rect m1 [expr {$off_x - 0.2}] [expr {$off_y + 2.16}] [expr {$off_x + 0.2}] $enb_y

# ENA up over the p row and down to the pull-ups' gates
set ena_x 71.8
set ena_top [expr {$prow_y + 2.0}]
set ena_low 41.5
set ena_out [expr {$inv2_x - 0.645}]
rect m2 [expr {$ena_out - 0.19}] $prow_y [expr {$ena_out + 0.19}] [expr {$ena_top + 0.19}]
rect m2 [expr {$ena_out - 0.19}] [expr {$ena_top - 0.19}] [expr {$ena_x + 0.2}] [expr {$ena_top + 0.19}]
stack 2 3 [expr {$ena_x - 0.14}] [expr {$ena_top - 0.14}] [expr {$ena_x + 0.14}] [expr {$ena_top + 0.14}]
rect m3 [expr {$ena_x - 0.2}] [expr {$ena_low - 0.2}] [expr {$ena_x + 0.2}] [expr {$ena_top + 0.2}]
rect m3 [expr {$pullp_x - 0.2}] [expr {$ena_low - 0.2}] [expr {$ena_x + 0.2}] [expr {$ena_low + 0.2}]
foreach x [list $pullp_x $pullc_x] {
    stack 1 3 [expr {$x - 0.16}] [expr {$ena_low - 0.16}] [expr {$x + 0.16}] [expr {$ena_low + 0.16}]
    rect m1 [expr {$x - 0.2}] [expr {$pull_y + 0.705}] [expr {$x + 0.2}] $ena_low
}

# DECOUPLING
# Top plates on the bias lines, bottom plates on VDDA, except the VCN capacitor, whose bottom
# plate is VSS. The VBP capacitors lie over the gate capacitor and the replica, the VBC
# capacitor over the gate capacitor's top and the lower row of sinks, and the VCN capacitor over
# the upper row. The cascodes and the small devices stay clear of all four, because a plate
# over them couples VDDA or VSS into the input branch or VBP.
device capbp 19.23 16.1 sky130_fd_pr__cap_mim_m3_1 w 30 l 30
device capbp2 52.59 16.1 sky130_fd_pr__cap_mim_m3_1 w 30 l 30
device capbc 19.23 48.0 sky130_fd_pr__cap_mim_m3_1 w 30 l 30
set cap_top [expr {$height - 0.9}]
device capvcn 30.93 [expr {$cap_top - 10.2}] sky130_fd_pr__cap_mim_m3_1 w 20 l 20

# VDDA: the plates joined, and a strip up the right side to the pin
rect m3 35.0 0.9 36.8 31.3
rect m3 68.4 0.9 [expr {$vdda_x + 1.0}] 31.3
rect m3 [expr {$vdda_x - 1.0}] 0.9 [expr {$vdda_x + 1.0}] [expr {$height - 0.8}]
rect m3 3.3 31.0 35.16 33.0

# VBP: the two plates joined over their top edge, and to the pin
rect m4 32.6 30.5 33.2 32.35
rect m4 32.6 31.55 37.7 32.35
rect m4 37.1 30.5 37.7 32.35
rect m4 1.05 [expr {$vbp_y - 0.6}] 3.9 [expr {$vbp_y + 0.6}]
stack 3 4 1.2 [expr {$vbp_y - 0.16}] 1.52 [expr {$vbp_y + 0.16}]

# VBC plate to the riser on the left edge
rect m4 0.1 47.4 3.9 48.6

# VCN plate to the cascodes' gate strap, passing under the plate's bottom contact. The via down
# stands 1.4 um below the plates, as the kit asks of other metal3 near a MIM. Its bottom plate
# goes to the ring.
set vcn_via_x [cascode_finger_x 1]
set vcn_via_y [expr {$strap_low - 0.5}]
rect m4 39.2 [expr {$vcn_via_y - 0.3}] 39.8 [expr {$cap_top - 19.8}]
rect m4 39.2 [expr {$vcn_via_y - 0.3}] [expr {$vcn_via_x + 0.3}] [expr {$vcn_via_y + 0.3}]
stack 2 4 [expr {$vcn_via_x - 0.16}] [expr {$vcn_via_y - 0.16}] [expr {$vcn_via_x + 0.16}] [expr {$vcn_via_y + 0.16}]
rect m3 [expr {$vcn_via_x - 0.3}] [expr {$vcn_via_y - 0.3}] [expr {$vcn_via_x + 0.3}] [expr {$vcn_via_y + 0.3}]
rect m2 [expr {$vcn_via_x - 0.19}] [expr {$vcn_via_y - 0.22}] [expr {$vcn_via_x + 0.19}] [expr {$strap_low + 0.42}]
via via1 [expr {$vcn_via_x - 0.13}] [expr {$strap_low + 0.1}] [expr {$vcn_via_x + 0.13}] [expr {$strap_low + 0.36}]
rect m3 20.0 [expr {$cap_top - 0.2}] 41.86 $height
foreach x {22.0 26.0 30.0 34.0 38.0 40.9} {
    stack 1 3 [expr {$x - 0.16}] [expr {$ring_top - 0.16}] [expr {$x + 0.16}] [expr {$ring_top + 0.16}]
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

tap_side 0 0 $width 0.5
tap_side 0 [expr {$height - 0.5}] $width $height
tap_side 0 0 0.5 $height
tap_side [expr {$width - 0.5}] 0 $width $height

# PINS
label_at VBP m3 0.1 [expr {$vbp_y - 0.8}] 1.8 [expr {$vbp_y + 0.8}]
label_at VBC m3 0.1 [expr {$vbc_y - 0.8}] 1.8 [expr {$vbc_y + 0.8}]
label_at IBIAS m2 [expr {$ibias_x - 0.3}] [expr {$height - 1.8}] [expr {$ibias_x + 0.3}] [expr {$height - 0.8}]
label_at VDDA m3 [expr {$vdda_x - 1.0}] [expr {$height - 2.8}] [expr {$vdda_x + 1.0}] [expr {$height - 0.8}]
via via1 [expr {$en_x - 0.13}] 1.17 [expr {$en_x + 0.13}] 1.43
label_at EN m1 [expr {$en_x - 0.25}] 0.8 [expr {$en_x + 0.25}] 1.8
label_at VSS m1 30.0 0 32.0 0.5

# Inner nodes are named so that the benches can probe them in the extraction.
label_at VCN m2 60.0 [expr {$strap_mid - 0.19}] 60.6 [expr {$strap_mid + 0.19}]
foreach net {SINKP INS} {
    set x [dict get $gap_column $net]
    label_at $net m1 [expr {$x - 0.15}] 70.0 [expr {$x + 0.15}] 71.0
}

file mkdir build/layout
gds write build/layout/bias.gds
