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
L 4 -100 260 100 260 {}
L 4 -100 -20 -100 260 {}
L 4 100 -20 100 260 {}
T {input_pairs} -60 -45 0 0 0.3 0.3 {}
B 5 -122.5 -3.5 -117.5 2.5 {name=VDD dir=inout pinnumber=1}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout pinnumber=2}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=GP dir=in pinnumber=3}
L 4 -120 40 -100 40 {}
T {GP} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=GM dir=in pinnumber=4}
L 4 -120 60 -100 60 {}
T {GM} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBN dir=in pinnumber=5}
L 4 -120 80 -100 80 {}
T {VBN} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VBP dir=in pinnumber=6}
L 4 -120 100 -100 100 {}
T {VBP} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=FA dir=inout pinnumber=7}
L 4 -120 120 -100 120 {}
T {FA} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=FB dir=inout pinnumber=8}
L 4 -120 140 -100 140 {}
T {FB} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=GA dir=inout pinnumber=9}
L 4 -120 160 -100 160 {}
T {GA} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=GB dir=inout pinnumber=10}
L 4 -120 180 -100 180 {}
T {GB} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=VCP dir=in pinnumber=11}
L 4 -120 200 -100 200 {}
T {VCP} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=DTN dir=inout pinnumber=12}
L 4 -120 220 -100 220 {}
T {DTN} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=DTP dir=inout pinnumber=13}
L 4 -120 240 -100 240 {}
T {DTP} -95 234 0 0 0.2 0.2 {}
