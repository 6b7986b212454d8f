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
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
T {output_stage} -60 -45 0 0 0.3 0.3 {}
B 5 -122.5 -3.5 -117.5 2.5 {name=VDD dir=inout pinnumber=1}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout pinnumber=2}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=NC dir=in pinnumber=3}
L 4 -120 40 -100 40 {}
T {NC} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ND dir=in pinnumber=4}
L 4 -120 60 -100 60 {}
T {ND} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=OUT dir=out pinnumber=5}
L 4 -120 80 -100 80 {}
T {OUT} -95 74 0 0 0.2 0.2 {}
