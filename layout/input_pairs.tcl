# input_pairs layout

set cell input_pairs
set ports {VDD VSS GP GM VBN VBP FA FB GA GB VCP}
source [file join [file dirname [info script]] draw.tcl]

# draw the units: pair gates contacted on top (GP) or below (GM), fingers as wide as the schematic's
puts "input_pairs: drawing the kit devices"
unit ntop sky130_fd_pr__nfet_01v8_lvt nmoslvt 5 0.5 1 top
unit nbot sky130_fd_pr__nfet_01v8_lvt nmoslvt 5 0.5 1 bottom
unit ntail sky130_fd_pr__nfet_01v8 nmos 6 2 1 top
unit ptop sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 0.5 2 top
unit pbot sky130_fd_pr__pfet_01v8_lvt pmoslvt 10 0.5 2 bottom
unit ptail sky130_fd_pr__pfet_01v8 pmos 18 2 2 top
unit psw sky130_fd_pr__pfet_01v8_lvt pmoslvt 5.5 1 4 bottom

load input_pairs
puts "input_pairs: placing the NMOS and PMOS rows"

# columns: gates on the left; drains, tails and bias on the right (NMOS and PMOS share x)
# MPSW's gate (VCP) has a column of its own on the right; its drain (VSS) has one between the
# pairs and the tails, down to the top substrate tap of the NMOS rows.
# A pitch of 1.5 um keeps the coupling between the folding nodes' columns to a few fF.
set xcol(GM) -3.5
set xcol(GP) -2.0
foreach {nmos pmos x} {TN TP 16.0 FA GA 17.5 FB GB 19.0 VBN VBP 20.5} {
    set xcol($nmos) $x
    set xcol($pmos) $x
}
set xcol(VCP) 22.0
set xcol(VSS) 9.1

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

# current switch MPSW above each PMOS pair: W 22 a row in fingers of 5.5 um (the schematic's 44),
# gates contacted below, TP on the inner strips
foreach row {0 1} {
    set y [expr {19.35 + $row * 20.7 + 11.7}]
    set ytrack(VSS) [expr {$y + 1.8}]
    set ytrack(TP) [expr {$y + 3.8}]
    device psw 3.9 $y {VSS TP VSS TP VSS} VCP
    keep TP VSS VCP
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
connect VCP 1.6
connect VSS 1.2
via1 $xcol(VSS) 15.9
via2 $xcol(VSS) 15.9
column $xcol(VSS) 15.6 [lindex [lsort -real $levels(VSS)] 0]

# label the ports on metal
pin VDD metal1 -4.5 40.0 -4.0 40.5
pin VSS metal1 -4.5 3.0 -4.0 3.5
foreach name {GP GM VBN VBP FA FB GA GB VCP} {
    pin $name metal3 [expr {$xcol($name) - 0.25}] [expr {$middle($name) - 0.25}] \
        [expr {$xcol($name) + 0.25}] [expr {$middle($name) + 0.25}]
}

# write the GDS
puts "input_pairs: writing input_pairs.gds"
select top cell
gds write input_pairs.gds
quit -noprompt
