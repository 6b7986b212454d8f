v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 130 120 130 {}
L 4 -120 -130 -120 130 {}
L 4 120 -130 120 130 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout pinnumber=1}
L 4 0 -150 0 -130 {}
T {VDD} 5 -126 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout pinnumber=2}
L 4 0 130 0 150 {}
T {VSS} 5 112 0 0 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=IA dir=inout pinnumber=3}
L 4 120 -90 140 -90 {}
T {IA} 115 -96 0 1 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=IB dir=inout pinnumber=4}
L 4 120 -70 140 -70 {}
T {IB} 115 -76 0 1 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=IREF dir=inout pinnumber=5}
L 4 -140 -90 -120 -90 {}
T {IREF} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=D0 dir=in pinnumber=6}
L 4 -140 -70 -120 -70 {}
T {D0} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=D1 dir=in pinnumber=7}
L 4 -140 -50 -120 -50 {}
T {D1} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=D2 dir=in pinnumber=8}
L 4 -140 -30 -120 -30 {}
T {D2} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=D3 dir=in pinnumber=9}
L 4 -140 -10 -120 -10 {}
T {D3} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=D4 dir=in pinnumber=10}
L 4 -140 10 -120 10 {}
T {D4} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=D5 dir=in pinnumber=11}
L 4 -140 30 -120 30 {}
T {D5} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=D6 dir=in pinnumber=12}
L 4 -140 50 -120 50 {}
T {D6} -115 44 0 0 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=DB0 dir=in pinnumber=13}
L 4 120 -50 140 -50 {}
T {DB0} 115 -56 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=DB1 dir=in pinnumber=14}
L 4 120 -30 140 -30 {}
T {DB1} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=DB2 dir=in pinnumber=15}
L 4 120 -10 140 -10 {}
T {DB2} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=DB3 dir=in pinnumber=16}
L 4 120 10 140 10 {}
T {DB3} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=DB4 dir=in pinnumber=17}
L 4 120 30 140 30 {}
T {DB4} 115 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=DB5 dir=in pinnumber=18}
L 4 120 50 140 50 {}
T {DB5} 115 44 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=DB6 dir=in pinnumber=19}
L 4 120 70 140 70 {}
T {DB6} 115 64 0 1 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=H dir=in pinnumber=20}
L 4 -140 70 -120 70 {}
T {H} -115 64 0 0 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=HB dir=in pinnumber=21}
L 4 120 90 140 90 {}
T {HB} 115 84 0 1 0.2 0.2 {}
T {@symname} -40 -170 0 0 0.3 0.3 {}
T {@name} 125 -155 0 0 0.2 0.2 {}
