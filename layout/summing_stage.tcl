# summing_stage layout

set cell summing_stage
set ports {VDD VSS VCP VCN FA FB GA GB NA NB NC ND}
source [file join [file dirname [info script]] draw.tcl]

# draw the units: fingers as wide and as long as the schematic's, gates contacted on top
# The _end units, one finger of the same size, are the rows' dummies.
puts "summing_stage: drawing the kit devices"
unit pmirror sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 2 2 top
unit pmirror_end sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 2 1 top
unit pcascode sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 1 2 top
unit pcascode_end sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 1 1 top
unit nmirror sky130_fd_pr__nfet_01v8_lvt nmoslvt 3 2 2 top
unit nmirror_end sky130_fd_pr__nfet_01v8_lvt nmoslvt 3 2 1 top
unit ncascode sky130_fd_pr__nfet_01v8_lvt nmoslvt 5 1 1 top

# half the width of a unit's diffusion
proc halfwidth {name} {
    global info
    expr {[dict get $info($name) nf] * [dict get $info($name) pitch] / 2 + 0.145}
}

# one row about the centre line: units 0.6 um apart, a dummy at either end, taps 1 um below
# Strips on VDD or VSS get a rail to the tap; the others go to their tracks, whose left ends are kept.
proc row {name outer y tracks units gate} {
    global xc ytrack reach info
    foreach {net offset} $tracks { set ytrack($net) [expr {$y + $offset}] }
    set ytap [expr {$y - 1.0}]
    set pitch [expr {2 * [halfwidth $name] + 0.6}]
    set count [llength $units]
    set left {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$xc + ($i - ($count - 1) / 2.0) * $pitch}]
        set nets [lindex $units $i]
        set wired {}
        foreach xstrip [strips $name $x] net $nets {
            if {$net in {VDD VSS}} {
                rail $xstrip $y $ytap
                lappend wired -
            } else {
                if {![dict exists $left $net]} { dict set left $net $xstrip }
                lappend wired $net
            }
        }
        device $name $x $y $wired $gate
        if {$i == 0} {
            dict set left $gate [expr {[lindex [strips $name $x] 0] + [dict get $info($name) pitch] / 2}]
        }
    }
    set span [expr {($count - 1) / 2.0 * $pitch + [halfwidth $name] + 0.6 + [halfwidth $outer]}]
    dummy $outer [expr {$xc - $span}] $y $ytap
    dummy $outer [expr {$xc + $span}] $y $ytap
    dict for {net x} $left { lappend reach($net) $ytrack($net) $x }
}

# metal2 track from each level's first strip to the net's column, metal3 column over its levels
proc wire {net} {
    global xcol reach middle
    set ys {}
    foreach {y x} $reach($net) {
        track $y [expr {$x - 0.2}] [expr {$xcol($net) + 0.3}]
        via2 $xcol($net) $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    column $xcol($net) [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}]
    set middle($net) [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
}

load summing_stage
puts "summing_stage: placing the NMOS and PMOS rows"
set xc 16.0

# columns on the right, one pitch for each pair of nets (NMOS below, PMOS above)
# The A and B sides keep neighbouring columns 1.5 um apart, so their wires stay alike and couple little.
foreach {nmos pmos x} {GA FA 33.5 GB FB 35.0 NB NA 36.5 ND NC 38.0 VCN VCP 39.5} {
    set xcol($nmos) $x
    set xcol($pmos) $x
}

# NMOS mirror: MN9 (A) outside, MN10 (B) inside, drains in the middle of each unit
row nmirror nmirror_end 0.0 {GA 0.9 GB 2.1} {{VSS GA VSS} {VSS GB VSS} {VSS GB VSS} {VSS GA VSS}} NB

# NMOS cascodes: MN11 (A) outside, MN12 (B) inside, mirrored about the centre
row ncascode ncascode 4.8 {GA 0.8 GB 1.9 NB 3.0 ND 4.1} {{GA NB} {GB ND} {ND GB} {NB GA}} VCN

# substrate taps (VSS) below, between and above the NMOS rows, joined on the left
foreach y {-1.0 3.8 10.6} {
    tap psd psc -1.5 32.3 $y
}
rect metal1 -1.5 -1.145 -1.0 10.745

# PMOS cascodes: MP7 (A) and MP8 (B) in ABBAABBA, the folding nodes on the middle strips
row pcascode pcascode_end 14.0 {FA 2.0 FB 4.0 NA 6.0 NC 8.0} \
    {{NA FA NA} {NC FB NC} {NC FB NC} {NA FA NA} {NA FA NA} {NC FB NC} {NC FB NC} {NA FA NA}} VCP

# PMOS mirror: MP5 (A) and MP6 (B) as a cross-quad over two rows, ABBA above BAAB
row pmirror pmirror_end 25.8 {FA 3.5 FB 6.5} {{VDD FA VDD} {VDD FB VDD} {VDD FB VDD} {VDD FA VDD}} NA
row pmirror pmirror_end 37.6 {FA 3.5 FB 6.5} {{VDD FB VDD} {VDD FA VDD} {VDD FA VDD} {VDD FB VDD}} NA

# well taps (VDD) below, between and above the PMOS rows, joined on the left, in one n-well
foreach y {13.0 24.8 36.6 48.4} {
    tap nsd nsc -1.5 32.3 $y
}
rect metal1 -1.5 12.855 -1.0 48.545
rect nwell -2.0 12.5 32.8 48.9

# tracks to the columns
puts "summing_stage: wiring the columns and labelling the ports"
foreach net {GA GB NB ND VCN FA FB NA NC VCP} { wire $net }

# label the ports on metal
pin VDD metal1 -1.5 30.0 -1.0 30.5
pin VSS metal1 -1.5 4.5 -1.0 5.0
foreach name {VCP VCN FA FB GA GB NA NB NC ND} {
    pin $name metal3 [expr {$xcol($name) - 0.25}] [expr {$middle($name) - 0.25}] \
        [expr {$xcol($name) + 0.25}] [expr {$middle($name) + 0.25}]
}

# write the GDS
puts "summing_stage: writing summing_stage.gds"
select top cell
gds write summing_stage.gds
quit -noprompt
