# input_pairs layout

set cell input_pairs
set ports {VDD VSS GP GM VBN VBP FA FB GA GB VCP DTN DTP}
source [file join [file dirname [info script]] draw.tcl]

# draw the units: one finger each, as wide as the schematic's, pair gates contacted on top (GP) or below (GM)
# MN3/MN4 are one finger of the NMOS pair, so they share its units. MP3/MP4 (W 13) are 3 um wider
# than a PMOS pair finger and get units of their own.
puts "input_pairs: drawing the kit devices"
unit ntop sky130_fd_pr__nfet_01v8_lvt nmoslvt 2.5 0.5 1 top
unit nbot sky130_fd_pr__nfet_01v8_lvt nmoslvt 2.5 0.5 1 bottom
unit ntail sky130_fd_pr__nfet_01v8 nmos 2 2 8 top
unit ptop sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 0.5 1 top
unit pbot sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 0.5 1 bottom
unit pslicetop sky130_fd_pr__pfet_01v8_lvt pmoslvt 13 0.5 1 top
unit pslicebot sky130_fd_pr__pfet_01v8_lvt pmoslvt 13 0.5 1 bottom
unit ptail sky130_fd_pr__pfet_01v8 pmos 12 2 8 top
unit psw sky130_fd_pr__pfet_01v8_lvt pmoslvt 11 1 4 top

# each pair finger: its unit, its drain's net and its gate's net
foreach {device unit drain gate} {
    MN1 ntop FB GP  MN2 nbot FA GM  MN3 ntop DTN GP  MN4 nbot DTN GM
    MP1 ptop GB GP  MP2 pbot GA GM  MP3 pslicetop DTP GP  MP4 pslicebot DTP GM
} {
    set finger($device) [list $unit $drain $gate]
}

# one pair row: a dummy at either end, fingers 1.6 um apart, every drain on the left strip
# All fingers keep one orientation, so no half of a pair differs from the other by its drain side.
proc pairs {order y ytap source dummy} {
    global finger
    dummy $dummy 0.0 $y $ytap
    set x 0.0
    foreach device $order {
        set x [expr {$x + 1.6}]
        if {$device eq "-"} {
            dummy $dummy $x $y $ytap
        } else {
            lassign $finger($device) unit drain gate
            device $unit $x $y [list $drain $source] $gate
        }
    }
    dummy $dummy [expr {$x + 1.6}] $y $ytap
}

# tail in one unit of eight fingers: the outer and every other strip on the rail, the rest on the tail node
proc tail {name x y ytap node gate} {
    device $name $x $y [list - $node - $node - $node - $node -] $gate
    foreach {xrail xnode} [strips $name $x] { rail $xrail $y $ytap }
}

load input_pairs
puts "input_pairs: placing the NMOS and PMOS rows"

# columns: gates on the left; drains, tails, slices and bias on the right (NMOS and PMOS share x)
# MPSW's drain (VSS) and gate (VCP) share the last column, VSS below VCP; VSS runs down to the
# top substrate tap. A pitch of 1.5 um keeps the coupling between the folding nodes' columns to a few fF.
set xcol(GM) -3.5
set xcol(GP) -2.0
foreach {nmos pmos x} {TN TP 25.5 FA GA 27.0 FB GB 28.5 DTN DTP 30.0 VBN VBP 31.5 VSS VCP 33.0} {
    set xcol($nmos) $x
    set xcol($pmos) $x
}

# NMOS tail MNT: eight fingers of W/L 2/2, each the size of the bias diode it copies
set ytrack(TN) 1.0
tail ntail 8.8 0.0 -1.3 TN VBN
keep TN VBN

# NMOS pair row: MN1 (A), MN2 (B), MN3 (C), MN4 (D) as A B C B A B A D A B
# Four fingers a half need no centre unit. The row reads the same with A and B exchanged, and C
# and D sit 2.5 fingers either side of the centre, so a gradient along the row leaves the slice's
# share of the tail as it is. The tracks mirror each other about the row's middle, each folding
# node beside its own gate's track.
set y 4.7
set ytrack(FA) [expr {$y + 0.25}]
set ytrack(TN) [expr {$y + 0.95}]
set ytrack(DTN) [expr {$y + 1.55}]
set ytrack(FB) [expr {$y + 2.25}]
pairs {MN1 MN2 MN3 MN2 MN1 MN2 MN1 MN4 MN1 MN2} $y [expr {$y - 1.3}] TN ntop
keep GP GM FA FB TN DTN

# substrate taps (VSS) below, between and above the NMOS rows, joined on the left
# The top one reaches the last column, where MPSW's drains come down.
foreach y {-1.3 3.4} {
    tap psd psc -4.5 18.7 $y
}
tap psd psc -4.5 33.5 8.6
rect metal1 -4.5 -1.445 -4.0 8.745

# PMOS pair row: MP1 (A), MP2 (B), MP3 (C), MP4 (D) in the same order as the NMOS row
# All units share the gate's lower edge, so the wider MP3 and MP4 stand 3 um above the rest. The
# row ends on pair fingers, so the gate levels kept here are the pair's.
set y 12.05
set ytrack(GA) [expr {$y + 1.5}]
set ytrack(TP) [expr {$y + 3.5}]
set ytrack(DTP) [expr {$y + 6.5}]
set ytrack(GB) [expr {$y + 8.5}]
set ytrack(VSS) [expr {$y + 9.75}]
pairs {MP1 MP2 MP3 MP2 MP1 MP2 MP1 MP4 MP1 MP2} $y [expr {$y - 1.35}] TP ptop
keep GP GM GA GB TP DTP

# give MP3's raised gate contact a GP track of its own
set ytrack(GP) [expr {$y + [dict get $info(pslicetop) ygate]}]
keep GP

# current switch MPSW beside the PMOS pair: four fingers of W 11, as in the schematic, TP on the inner strips
device psw 21.5 $y {VSS TP VSS TP VSS} VCP
keep VSS VCP

# PMOS tail MPT: eight fingers of W/L 12/2, each the size of the bias diode it copies
set y 28.75
set ytrack(TP) [expr {$y + 6.0}]
tail ptail 8.8 $y [expr {$y - 1.35}] TP VBP
keep TP VBP

# well taps (VDD) below, between and above the PMOS rows, joined on the left, in one n-well
foreach y {10.7 27.4 42.1} {
    tap nsd nsc -4.5 24.7 $y
}
rect metal1 -4.5 10.555 -4.0 42.245
rect nwell -5.0 9.7 25.2 42.9

# tracks to the columns
puts "input_pairs: wiring the columns and labelling the ports"
foreach net {GP GM} { connect $net 16.4 }
foreach net {FA FB GA GB} { connect $net 1.0 }
foreach net {TN TP} { connect $net 1.7 }
foreach net {DTN DTP} { connect $net 4.2 }
foreach net {VBN VBP} { connect $net 0.5 }
connect VCP 19.3
connect VSS 18.7

# bring MPSW's drains down to the top substrate tap
via1 $xcol(VSS) 8.6
via2 $xcol(VSS) 8.6
column $xcol(VSS) 8.3 [lindex [lsort -real $levels(VSS)] 0]

# label the ports on metal
pin VDD metal1 -4.5 33.5 -4.0 34.0
pin VSS metal1 -4.5 3.0 -4.0 3.5
foreach name {GP GM VBN VBP FA FB GA GB VCP DTN DTP} {
    pin $name metal3 [expr {$xcol($name) - 0.25}] [expr {$middle($name) - 0.25}] \
        [expr {$xcol($name) + 0.25}] [expr {$middle($name) + 0.25}]
}

# write the GDS
puts "input_pairs: writing input_pairs.gds"
select top cell
gds write input_pairs.gds
quit -noprompt
