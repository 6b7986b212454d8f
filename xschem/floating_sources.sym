v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 180 100 180 {}
L 4 -100 -20 -100 180 {}
L 4 100 -20 100 180 {}
T {floating_sources} -60 -45 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSS dir=inout pinnumber=1}
L 4 -120 0 -100 0 {}
T {VSS} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=NA dir=inout pinnumber=2}
L 4 -120 20 -100 20 {}
T {NA} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=NB dir=inout pinnumber=3}
L 4 -120 40 -100 40 {}
T {NB} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=NC dir=inout pinnumber=4}
L 4 -120 60 -100 60 {}
T {NC} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ND dir=inout pinnumber=5}
L 4 -120 80 -100 80 {}
T {ND} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VPAB dir=in pinnumber=6}
L 4 -120 100 -100 100 {}
T {VPAB} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VNAB dir=in pinnumber=7}
L 4 -120 120 -100 120 {}
T {VNAB} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VPF dir=in pinnumber=8}
L 4 -120 140 -100 140 {}
T {VPF} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VNF dir=in pinnumber=9}
L 4 -120 160 -100 160 {}
T {VNF} -95 154 0 0 0.2 0.2 {}
