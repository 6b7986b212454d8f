# floating_sources layout

set cell floating_sources
set ports {VSS NA NB NC ND VPAB VNAB VPF VNF}
source [file join [file dirname [info script]] draw.tcl]

# draw the units: every gate contacted on top, dummies the size of their neighbours
# MP17 and MN18 are split into their two fingers of W 8, one on either side of MP15 and MN16.
puts "floating_sources: drawing the kit devices"
unit p17 sky130_fd_pr__pfet_01v8_lvt pmoslvt 8 0.5 1 top
unit p15 sky130_fd_pr__pfet_01v8_lvt pmoslvt 2 1 1 top
unit n18 sky130_fd_pr__nfet_01v8_lvt nmoslvt 8 0.5 1 top
unit n16 sky130_fd_pr__nfet_01v8_lvt nmoslvt 1 1 1 top

load floating_sources
puts "floating_sources: placing the NMOS and PMOS rows"

# columns: the floating source's nets on the left, the output gates' nets on the right
foreach {net x} {NA -11.0 NB -12.0 VPF -13.0 VNF -14.0 NC 11.0 ND 12.0 VPAB 13.0 VNAB 14.0} {
    set xcol($net) $x
}

# place the halves of MP17 and MN18 at -7 and +7 um, mirrored
# Both branches then have their centroid at x = 0, where MP15 and MN16 sit. At 7 um the NC wells
# keep 1.55 um from the NA well (1.27 um at least between wells at different potentials).
set half 7.0

# NMOS row: dummy, MN18 finger, dummy | dummy, MN16, dummy | dummy, MN18 finger, dummy
# MN16 (W 1) is centred on the W 8 fingers, so both branches share the row's centre in y too;
# MP15 sits on the PMOS fingers' centre in the same way.
set y 0.0
set ytap -1.3
set y16 3.5
set ytrack(NC) 1.0
set ytrack(ND) 2.0
set ytrack(NA) 3.75
set ytrack(NB) 4.25
foreach side {-1 1} {
    set x [expr {$side * $half}]
    dummy n18 [expr {$x - 1.6}] $y $ytap
    dummy n18 [expr {$x + 1.6}] $y $ytap
    dummy n16 [expr {$side * 2.1}] $y16 $ytap
}
device n18 [expr {-$half}] $y {ND NC} VNAB
device n18 $half $y {NC ND} VNAB
device n16 0.0 $y16 {NA NB} VNF
keep NC ND NA NB VNAB VNF

# substrate taps (VSS) below and above the NMOS row, joined on the left
foreach ytap {-1.3 9.0} {
    tap psd psc -10.0 10.0 $ytap
}
rect metal1 -10.0 -1.445 -9.5 9.145

# PMOS row: three n-wells, NC | NA | NC, each tied to its device's source
# The dummies keep every active gate at least 2 um from its well's edges along the row.
set y 11.8
set ytap [expr {$y - 1.35}]
set y15 [expr {$y + 3.0}]
set ytap15 [expr {$y15 - 1.35}]
set ytrack(NC) [expr {$y + 1.0}]
set ytrack(ND) [expr {$y + 2.0}]
set ytrack(NA) [expr {$y15 + 0.5}]
set ytrack(NB) [expr {$y15 + 1.5}]
foreach side {-1 1} {
    set x [expr {$side * $half}]
    dummy p17 [expr {$x - 1.6}] $y $ytap
    dummy p17 [expr {$x + 1.6}] $y $ytap
    dummy p15 [expr {$side * 2.1}] $y15 $ytap15
}
device p17 [expr {-$half}] $y {NC ND} VPAB
device p17 $half $y {ND NC} VPAB
device p15 0.0 $y15 {NA NB} VPF
rail [lindex [strips p17 [expr {-$half}]] 0] $y $ytap
rail [lindex [strips p17 $half] end] $y $ytap
rail [lindex [strips p15 0.0] 0] $y15 $ytap15
keep NC ND NA NB VPAB VPF

# well taps and wells: NC on either side, NA in the middle
foreach side {-1 1} {
    set x [expr {$side * $half}]
    tap nsd nsc [expr {$x - 2.14}] [expr {$x + 2.14}] $ytap
    rect nwell [expr {$x - 2.35}] [expr {$ytap - 0.6}] [expr {$x + 2.35}] [expr {$y + 8.9}]
}
tap nsd nsc -2.89 2.89 $ytap15
rect nwell -3.1 [expr {$ytap15 - 0.6}] 3.1 [expr {$y15 + 2.9}]

# tracks to the columns
puts "floating_sources: wiring the columns and labelling the ports"
foreach net {NA NB} { connect $net 1.2 }
connect VPF 0.6
connect VNF 0.6
foreach net {NC ND} { connect $net -8.0 }
connect VPAB -7.6
connect VNAB -7.6

# label the ports on metal, numbered in the schematic's order
pin VSS metal1 -10.0 0.0 -9.5 0.5
foreach name {NA NB NC ND VPAB VNAB VPF VNF} {
    pin $name metal3 [expr {$xcol($name) - 0.25}] [expr {$middle($name) - 0.25}] \
        [expr {$xcol($name) + 0.25}] [expr {$middle($name) + 0.25}]
}

# write the GDS
puts "floating_sources: writing floating_sources.gds"
select top cell
gds write floating_sources.gds
quit -noprompt
