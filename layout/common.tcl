units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Met5 must enclose via4 by more than the lower metals enclose their vias.
proc via {type x1 y1 x2 y2} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type]
    set grow [expr {$type eq "via4" ? 0.12 : 0.06}]
    foreach metal $metals {
        rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# vias between two metals
proc stack {from to x1 y1 x2 y2} {
    set types {via1 via2 via3 via4}
    foreach type [lrange $types [expr {$from - 1}] [expr {$to - 2}]] {
        via $type $x1 $y1 $x2 $y2
    }
}

# generated device placed by its centre
proc device {name x y args} {
    box values $x $y $x $y
    magic::gencell sky130::[lindex $args 0] $name {*}[lrange $args 1 end]
    select cell $name
    set bounds [box values]
    move to [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}] \
        [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    select clear
}

# port label on its own rectangle of metal
proc label_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}
