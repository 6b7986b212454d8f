# input_pairs layout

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
    global info
    load input_pairs_$name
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
    global info
    set yc [expr {$y - [dict get $info($name) bottom]}]
    box values [format %.3fum $x] [format %.3fum $yc] [format %.3fum $x] [format %.3fum $yc]
    getcell input_pairs_$name child 0 0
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

# draw the units: pair gates contacted on top (GP) or below (GM), fingers as wide as the schematic's
puts "input_pairs: drawing the kit devices"
unit ntop sky130_fd_pr__nfet_01v8_lvt nmoslvt 5 0.5 1 top
unit nbot sky130_fd_pr__nfet_01v8_lvt nmoslvt 5 0.5 1 bottom
unit ntail sky130_fd_pr__nfet_01v8 nmos 6 2 1 top
unit ptop sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 0.5 2 top
unit pbot sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 0.5 2 bottom
unit ptail sky130_fd_pr__pfet_01v8 pmos 18 2 2 top

load input_pairs
puts "input_pairs: placing the NMOS and PMOS rows"

# columns: gates on the left; drains, tails and bias on the right (NMOS and PMOS share x)
# A pitch of 1.5 um keeps the coupling between the folding nodes' columns to a few fF.
set xcol(GM) -3.5
set xcol(GP) -2.0
foreach {nmos pmos x} {TN TP 16.0 FA GA 17.5 FB GB 19.0 VBN VBP 20.5} {
    set xcol($nmos) $x
    set xcol($pmos) $x
}

# NMOS rows: dummy, cross-quad pair (units of W 5), dummy, tail (W 6 a row)
# The drains of each pair face outward, the sources (TN) meet in the middle.
foreach row {0 1} order {{MN1 MN2} {MN2 MN1}} {
    set y [expr {$row * 8.6}]
    set ytap [expr {$y - 1.3}]
    set ytrack(FA) [expr {$y + 0.8}]
    set ytrack(FB) [expr {$y + 2.5}]
    set ytrack(TN) [expr {$y + 4.2}]
    dummy ntop 0.0 $y $ytap
    foreach device $order x {1.6 3.2} {
        set drain [expr {$device eq "MN1" ? "FB" : "FA"}]
        set nets [expr {$x < 2 ? [list $drain TN] : [list TN $drain]}]
        if {$device eq "MN1"} {
            device ntop $x $y $nets GP
        } else {
            device nbot $x $y $nets GM
        }
    }
    dummy ntop 4.8 $y $ytap
    device ntail 7.4 $y {TN -} VBN
    rail [lindex [strips ntail 7.4] end] $y $ytap
    keep GP GM FA FB TN VBN
}

# substrate taps (VSS) below, between and above the NMOS rows, joined on the left
foreach y {-1.3 7.3 15.9} {
    tap psd psc -4.5 9.5 $y
}
rect metal1 -4.5 -1.445 -4.0 16.045

# PMOS rows: dummy, cross-quad pair (units of W 20), dummy, tail (W 36 a row)
foreach row {0 1} order {{MP1 MP2} {MP2 MP1}} {
    set y [expr {19.35 + $row * 20.7}]
    set ytap [expr {$y - 1.35}]
    set ytrack(GA) [expr {$y + 2.0}]
    set ytrack(GB) [expr {$y + 5.0}]
    set ytrack(TP) [expr {$y + 8.0}]
    dummy ptop 0.0 $y $ytap
    foreach device $order x {2.6 5.2} {
        if {$device eq "MP1"} {
            device ptop $x $y {TP GB TP} GP
        } else {
            device pbot $x $y {TP GA TP} GM
        }
    }
    dummy ptop 7.8 $y $ytap
    device ptail 11.9 $y {TP - TP} VBP
    rail 11.9 $y $ytap
    keep GP GM GA GB TP VBP
}

# well taps (VDD) below, between and above the PMOS rows, joined on the left, in one n-well
foreach y {18.0 38.7 59.4} {
    tap nsd nsc -4.5 15.0 $y
}
rect metal1 -4.5 17.855 -4.0 59.545
rect nwell -5.0 17.0 15.5 60.2

# tracks to the columns
puts "input_pairs: wiring the columns and labelling the ports"
connect GP 6.0
connect GM 6.0
foreach net {FA FB GA GB} { connect $net 1.0 }
foreach net {TN TP} { connect $net 1.2 }
foreach net {VBN VBP} { connect $net 6.0 }

# label the ports on metal, numbered in the schematic's order
proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    findlabel $name
    port make [expr {[lsearch {VDD VSS GP GM VBN VBP FA FB GA GB} $name] + 1}]
}
pin VDD metal1 -4.5 40.0 -4.0 40.5
pin VSS metal1 -4.5 3.0 -4.0 3.5
foreach name {GP GM VBN VBP FA FB GA GB} {
    pin $name metal3 [expr {$xcol($name) - 0.25}] [expr {$middle($name) - 0.25}] \
        [expr {$xcol($name) + 0.25}] [expr {$middle($name) + 0.25}]
}

# write the GDS
puts "input_pairs: writing input_pairs.gds"
select top cell
gds write input_pairs.gds
quit -noprompt
