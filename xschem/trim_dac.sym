v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 -120 400 120 400 {}
L 4 -120 -40 -120 400 {}
L 4 120 -40 120 400 {}
T {trim_dac} -60 -65 0 0 0.3 0.3 {}
B 5 137.5 -22.5 142.5 -17.5 {name=VDD dir=inout pinnumber=1}
L 4 120 -20 140 -20 {}
T {VDD} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VSS dir=inout pinnumber=2}
L 4 120 0 140 0 {}
T {VSS} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=IA dir=inout pinnumber=3}
L 4 120 40 140 40 {}
T {IA} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=IB dir=inout pinnumber=4}
L 4 120 60 140 60 {}
T {IB} 115 54 0 1 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IREF dir=in pinnumber=5}
L 4 -140 -20 -120 -20 {}
T {IREF} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBP dir=in pinnumber=6}
L 4 -140 0 -120 0 {}
T {VBP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=D0 dir=in pinnumber=7}
L 4 -140 20 -120 20 {}
T {D0} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=D1 dir=in pinnumber=8}
L 4 -140 40 -120 40 {}
T {D1} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=D2 dir=in pinnumber=9}
L 4 -140 60 -120 60 {}
T {D2} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=D3 dir=in pinnumber=10}
L 4 -140 80 -120 80 {}
T {D3} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=D4 dir=in pinnumber=11}
L 4 -140 100 -120 100 {}
T {D4} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=D5 dir=in pinnumber=12}
L 4 -140 120 -120 120 {}
T {D5} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=D6 dir=in pinnumber=13}
L 4 -140 140 -120 140 {}
T {D6} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=D7 dir=in pinnumber=14}
L 4 -140 160 -120 160 {}
T {D7} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=DB0 dir=in pinnumber=15}
L 4 -140 180 -120 180 {}
T {DB0} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=DB1 dir=in pinnumber=16}
L 4 -140 200 -120 200 {}
T {DB1} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=DB2 dir=in pinnumber=17}
L 4 -140 220 -120 220 {}
T {DB2} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=DB3 dir=in pinnumber=18}
L 4 -140 240 -120 240 {}
T {DB3} -115 234 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=DB4 dir=in pinnumber=19}
L 4 -140 260 -120 260 {}
T {DB4} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=DB5 dir=in pinnumber=20}
L 4 -140 280 -120 280 {}
T {DB5} -115 274 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=DB6 dir=in pinnumber=21}
L 4 -140 300 -120 300 {}
T {DB6} -115 294 0 0 0.2 0.2 {}
B 5 -142.5 317.5 -137.5 322.5 {name=DB7 dir=in pinnumber=22}
L 4 -140 320 -120 320 {}
T {DB7} -115 314 0 0 0.2 0.2 {}
