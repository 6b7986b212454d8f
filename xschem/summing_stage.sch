v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing_stage: folded cascode. PMOS cascoded sources on top (folding nodes FA, FB take the
NMOS pair and the trim DAC); an NMOS wide-swing cascode mirror below (folding nodes GA, GB take the
PMOS pair). The mirror's gate is NB, the bottom of the left branch, so the bottom currents follow
the top ones. NA/NB carry the floating current source; NC/ND are the output gates.} -40 -330 0 0 0.3 0.3 {}
T {MP5/MP6: 15 uA sources (8.25 x the bias diode,
pfet_01v8 W/L 12/2 at 2 uA): 6 uA for the NMOS pair's
half, 8 uA for the branch, 1 for the DAC. W/L 99/2 puts
V_DSAT near 0.12 V; headroom below VDD is V_SG of the
output PMOS, 0.37 V at ff, 85 C.} -40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP5 W=99 L=2 nf=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=FA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP6 W=99 L=2 nf=3}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=FB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {MP7/MP8: lvt cascodes, W/L 40/1: wide
for a low V_DSAT (0.12 V at ff, 85 C),
L = 1 for gain; gate at VCP.} 380 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP7 W=40 L=1 nf=4}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=FA}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=NA}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP8 W=40 L=1 nf=4}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=FB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=NC}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {MN9/MN10: lvt mirror, W/L 4/1, about 14 uA: a higher
current density than the output NMOS so that NB sits at
or above ND and both halves of the floating source conduct.} -40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN9 W=4 L=1 nf=2}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=GA}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MN10 W=4 L=1 nf=2}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=GB}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=VSS}
T {MN11/MN12: lvt cascodes, W/L 10/1,
gate at VCN (wide-swing bias).} 380 200 0 0 0.2 0.2 {}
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
T {Estimated wire loads until the layout lands.} 800 130 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=Cw_fa value=10f}
C {lab_pin.sym} 800 270 0 0 {name=l33 lab=FA}
C {lab_pin.sym} 800 330 0 0 {name=l34 lab=VSS}
C {capa.sym} 900 300 0 0 {name=Cw_fb value=10f}
C {lab_pin.sym} 900 270 0 0 {name=l35 lab=FB}
C {lab_pin.sym} 900 330 0 0 {name=l36 lab=VSS}
C {capa.sym} 1000 300 0 0 {name=Cw_ga value=10f}
C {lab_pin.sym} 1000 270 0 0 {name=l37 lab=GA}
C {lab_pin.sym} 1000 330 0 0 {name=l38 lab=VSS}
C {capa.sym} 1100 300 0 0 {name=Cw_gb value=10f}
C {lab_pin.sym} 1100 270 0 0 {name=l39 lab=GB}
C {lab_pin.sym} 1100 330 0 0 {name=l40 lab=VSS}
C {iopin.sym} 1300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1300 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1300 -40 0 0 {name=p3 lab=VBP}
C {ipin.sym} 1300 -10 0 0 {name=p4 lab=VCP}
C {ipin.sym} 1300 20 0 0 {name=p5 lab=VCN}
C {iopin.sym} 1300 50 0 0 {name=p6 lab=FA}
C {iopin.sym} 1300 80 0 0 {name=p7 lab=FB}
C {iopin.sym} 1300 110 0 0 {name=p8 lab=GA}
C {iopin.sym} 1300 140 0 0 {name=p9 lab=GB}
C {iopin.sym} 1300 170 0 0 {name=p10 lab=NA}
C {iopin.sym} 1300 200 0 0 {name=p11 lab=NB}
C {iopin.sym} 1300 230 0 0 {name=p12 lab=NC}
C {iopin.sym} 1300 260 0 0 {name=p13 lab=ND}
