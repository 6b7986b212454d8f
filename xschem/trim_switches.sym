v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} 5 -116 0 0 0.15 0.15 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 140 0 120 {}
T {VSS} 5 104 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
L 4 -120 -80 -100 -80 {}
T {INP} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INM dir=in}
L 4 -120 -60 -100 -60 {}
T {INM} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=OUT dir=in}
L 4 -120 -40 -100 -40 {}
T {OUT} -95 -46 0 0 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=GP dir=out}
L 4 100 -40 120 -40 {}
T {GP} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=GM dir=out}
L 4 100 0 120 0 {}
T {GM} 95 -6 0 1 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIM dir=in}
L 4 -120 -20 -100 -20 {}
T {TRIM} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIMB dir=in}
L 4 -120 0 -100 0 {}
T {TRIMB} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PRESET dir=in}
L 4 -120 20 -100 20 {}
T {PRESET} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PRESETB dir=in}
L 4 -120 40 -100 40 {}
T {PRESETB} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=COMPARE dir=in}
L 4 -120 60 -100 60 {}
T {COMPARE} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=COMPAREB dir=in}
L 4 -120 80 -100 80 {}
T {COMPAREB} -95 74 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=DEC dir=out}
L 4 100 40 120 40 {}
T {DEC} 95 34 0 1 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TAPH dir=in}
L 4 -120 100 -100 100 {}
T {TAPH} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TAPL dir=in}
L 4 -120 120 -100 120 {}
T {TAPL} -95 114 0 0 0.15 0.15 {}
T {@symname} -60 -150 0 0 0.2 0.2 {}
T {@name} 105 -135 0 0 0.2 0.2 {}
