v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {floating_sources: floating current source and class-AB control} -40 -260 0 0 0.3 0.3 {}
T {MP15/MN16: the floating source (NA to NB), W/L 2/1 and 1/1:
long and narrow, strong inversion, so its current
holds as the mirrors' V_GS move with the common mode.} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP15 W=2 L=1 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VPF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=NA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN16 W=1 L=1 nf=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=NA}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VNF}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {MP17/MN18: class-AB control (NC to ND, the output gates),
W/L 16/0.5: wide, so V_GS barely moves with the branch current.} 380 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP17 W=16 L=0.5 nf=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=NC}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VPAB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=ND}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=NC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN18 W=16 L=0.5 nf=2}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=NC}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VNAB}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=ND}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {iopin.sym} 1300 -100 0 0 {name=p1 lab=VSS}
C {iopin.sym} 1300 -70 0 0 {name=p2 lab=NA}
C {iopin.sym} 1300 -40 0 0 {name=p3 lab=NB}
C {iopin.sym} 1300 -10 0 0 {name=p4 lab=NC}
C {iopin.sym} 1300 20 0 0 {name=p5 lab=ND}
C {ipin.sym} 1300 50 0 0 {name=p6 lab=VPAB}
C {ipin.sym} 1300 80 0 0 {name=p7 lab=VNAB}
C {ipin.sym} 1300 110 0 0 {name=p8 lab=VPF}
C {ipin.sym} 1300 140 0 0 {name=p9 lab=VNF}
