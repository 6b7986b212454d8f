v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing_stage: folded cascode summing stage with cascoded mirrors} -40 -260 0 0 0.3 0.3 {}
T {MP5/MP6: lvt W/L 80/2, 8 fingers, gate at NA:
the upper mirror, fed by the left branch; 17.6 uA
at tt (branch, NMOS pair half and the DAC's share);
area 160 um2 for matching, L = 2 for r_o.} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP5 W=80 L=2 nf=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NA}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=FA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP6 W=80 L=2 nf=8}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=NA}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=FB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {MP7/MP8: lvt W/L 80/1 cascodes, gate VCP:
wide for a low V_SD under the output's V_SG.} 380 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP7 W=80 L=1 nf=8}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=FA}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=NA}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP8 W=80 L=1 nf=8}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=FB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=NC}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {MN9/MN10: lvt W/L 12/2, 4 fingers, gate at NB:
the lower mirror; L = 2 for matching.} -40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN9 W=12 L=2 nf=4}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=GA}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MN10 W=12 L=2 nf=4}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=GB}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=VSS}
T {MN11/MN12: lvt W/L 10/1 cascodes, gate VCN:
V_DSAT 0.12 V at 11 uA (ff_hot) under V_DS 0.19 V.} 380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MN11 W=10 L=1 nf=2}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=GA}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MN12 W=10 L=1 nf=2}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=ND}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=GB}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=VSS}
C {iopin.sym} 1300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1300 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1300 -40 0 0 {name=p3 lab=VCP}
C {ipin.sym} 1300 -10 0 0 {name=p4 lab=VCN}
C {iopin.sym} 1300 20 0 0 {name=p5 lab=FA}
C {iopin.sym} 1300 50 0 0 {name=p6 lab=FB}
C {iopin.sym} 1300 80 0 0 {name=p7 lab=GA}
C {iopin.sym} 1300 110 0 0 {name=p8 lab=GB}
C {iopin.sym} 1300 140 0 0 {name=p9 lab=NA}
C {iopin.sym} 1300 170 0 0 {name=p10 lab=NB}
C {iopin.sym} 1300 200 0 0 {name=p11 lab=NC}
C {iopin.sym} 1300 230 0 0 {name=p12 lab=ND}
