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
L 4 -100 240 100 240 {}
L 4 -100 -20 -100 240 {}
L 4 100 -20 100 240 {}
T {bias} -60 -45 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout pinnumber=1}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout pinnumber=2}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=out pinnumber=3}
L 4 -120 40 -100 40 {}
T {VBN} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBP dir=out pinnumber=4}
L 4 -120 60 -100 60 {}
T {VBP} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VCN dir=out pinnumber=5}
L 4 -120 80 -100 80 {}
T {VCN} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VCP dir=out pinnumber=6}
L 4 -120 100 -100 100 {}
T {VCP} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VNAB dir=out pinnumber=7}
L 4 -120 120 -100 120 {}
T {VNAB} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VPAB dir=out pinnumber=8}
L 4 -120 140 -100 140 {}
T {VPAB} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VPF dir=out pinnumber=9}
L 4 -120 160 -100 160 {}
T {VPF} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=VNF dir=out pinnumber=10}
L 4 -120 180 -100 180 {}
T {VNF} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=IDAC dir=out pinnumber=11}
L 4 -120 200 -100 200 {}
T {IDAC} -95 194 0 0 0.2 0.2 {}
