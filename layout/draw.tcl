# Drawing procedures shared by the layout scripts

# paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# kit vias centred on (x, y), with their metal overlaps
proc via1 {x y} {
    box values [format %.3fum [expr {$x - 0.13}]] [format %.3fum [expr {$y - 0.13}]] \
        [format %.3fum [expr {$x + 0.13}]] [format %.3fum [expr {$y + 0.13}]]
    sky130::via1_draw
}
proc via2 {x y} {
    box values [format %.3fum [expr {$x - 0.14}]] [format %.3fum [expr {$y - 0.14}]] \
        [format %.3fum [expr {$x + 0.14}]] [format %.3fum [expr {$y + 0.14}]]
    sky130::via2_draw
}

# metal2 tracks along x, metal3 columns along y
proc track {y x1 x2} { rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }
proc column {x y1 y2} { rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2 }

# tap strip centred on y: diffusion from x1 to x2, contacts and metal1 along it
proc tap {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.145}] [expr {$x2 - 0.1}] [expr {$y + 0.145}]
}

# draw a kit device in its own cell, gate contacts on one side only
# Keep the gate's lower edge and the contact row's height, so units are placed by their gates.
proc unit {name device gate w l nf side} {
    global info cell
    load ${cell}_$name
    set p [sky130::${device}_defaults]
    set top [expr {$side eq "top"}]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]] {
        dict set p $key $value
    }
    sky130::${device}_draw $p
    box values -100um -100um 100um 100um
    select area $gate
    set bottom [magic::i2u [lindex [select bbox] 1]]
    select area polycont
    set bounds [select bbox]
    set contact [expr {([magic::i2u [lindex $bounds 1]] + [magic::i2u [lindex $bounds 3]]) / 2 - $bottom}]
    select clear
    # via on the gate contacts, 20 nm outward to keep clear of the source and drain metal
    set ygate [expr {$top ? $contact + 0.02 : $contact - 0.02}]
    set info($name) [dict create bottom $bottom ygate $ygate pitch [expr {$l + 0.29}] nf $nf]
}

# place a unit by its centre and its gate's lower edge
proc place {name x y} {
    global info cell
    set yc [expr {$y - [dict get $info($name) bottom]}]
    box values [format %.3fum $x] [format %.3fum $yc] [format %.3fum $x] [format %.3fum $yc]
    getcell ${cell}_$name child 0 0
}

# source and drain strips from left to right
proc strips {name x} {
    global info
    set pitch [dict get $info($name) pitch]
    set nf [dict get $info($name) nf]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return $xs
}

# device unit: strips onto the tracks of their nets ("-" is left alone), gates onto the gate track
proc device {name x y nets gate} {
    global info ytrack
    place $name $x $y
    foreach xstrip [strips $name $x] net $nets {
        if {$net ne "-"} { via1 $xstrip $ytrack($net) }
    }
    set ytrack($gate) [expr {$y + [dict get $info($name) ygate]}]
    set xs [strips $name $x]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        via1 [expr {([lindex $xs $i] + [lindex $xs [expr {$i - 1}]]) / 2}] $ytrack($gate)
    }
}

# dummy unit: every terminal in one piece of metal1 down to the tap strip below
proc dummy {name x y ytap} {
    global info
    place $name $x $y
    set xs [strips $name $x]
    rect metal1 [expr {[lindex $xs 0] - 0.115}] $ytap [expr {[lindex $xs end] + 0.115}] \
        [expr {$y + [dict get $info($name) ygate] + 0.11}]
}

# tail source strip down to the tap strip (the rail)
proc rail {x y ytap} { rect metal1 [expr {$x - 0.115}] $ytap [expr {$x + 0.115}] $y }

# connect each track of a net to the net's column, which spans only its tracks; x is the track's far end
proc connect {net x} {
    global xcol levels middle
    foreach y $levels($net) {
        if {$xcol($net) < $x} {
            track $y [expr {$xcol($net) - 0.3}] $x
        } else {
            track $y $x [expr {$xcol($net) + 0.3}]
        }
        via2 $xcol($net) $y
    }
    set ys [lsort -real $levels($net)]
    column $xcol($net) [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}]
    set middle($net) [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
}

# record a row's track heights
proc keep {args} {
    global ytrack levels
    foreach net $args { lappend levels($net) $ytrack($net) }
}

# label the ports on metal, numbered in the order of the subcircuit's ports
proc pin {name layer x1 y1 x2 y2} {
    global ports
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    findlabel $name
    port make [expr {[lsearch $ports $name] + 1}]
}
