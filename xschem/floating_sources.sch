v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {floating_sources: the floating current source MP15/MN16 (left branch, NA to NB) and the
class-AB control MP17/MN18 (right branch, NC to ND, the output gates). Same devices, same gate
bias: VNAB and VPAB come from the two translinear stacks in the bias cell, so that
V_GS(MN18) + V_GS(output NMOS) and V_SG(MP17) + V_SG(output PMOS) each equal a stack of two
diodes, which sets the output's quiescent current near 80 uA. The PMOS bodies sit on their
sources, as in the P stack, for headroom and for the loop's match.} -40 -330 0 0 0.3 0.3 {}
T {MP15/MP17: lvt W/L 4/0.5, about 4 uA:
the P stack's upper diode has this size.} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP15 W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VPAB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=NA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP17 W=4 L=0.5 nf=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=NC}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VPAB}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=ND}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=NC}
T {MN16/MN18: lvt W/L 2/0.5, about 4 uA:
the N stack's upper diode has this size.} 380 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN16 W=2 L=0.5 nf=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=NA}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VNAB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN18 W=2 L=0.5 nf=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=NC}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VNAB}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=ND}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {Estimated wire loads until the layout lands.} 800 -130 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Cw_na value=5f}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=NA}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
C {capa.sym} 900 0 0 0 {name=Cw_nb value=5f}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=VSS}
C {capa.sym} 1000 0 0 0 {name=Cw_nc value=10f}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=NC}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=VSS}
C {capa.sym} 1100 0 0 0 {name=Cw_nd value=10f}
C {lab_pin.sym} 1100 -30 0 0 {name=l23 lab=ND}
C {lab_pin.sym} 1100 30 0 0 {name=l24 lab=VSS}
C {iopin.sym} 1300 -100 0 0 {name=p1 lab=VSS}
C {iopin.sym} 1300 -70 0 0 {name=p2 lab=NA}
C {iopin.sym} 1300 -40 0 0 {name=p3 lab=NB}
C {iopin.sym} 1300 -10 0 0 {name=p4 lab=NC}
C {iopin.sym} 1300 20 0 0 {name=p5 lab=ND}
C {ipin.sym} 1300 50 0 0 {name=p6 lab=VPAB}
C {ipin.sym} 1300 80 0 0 {name=p7 lab=VNAB}
