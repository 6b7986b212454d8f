v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage: class-AB output devices and Miller compensation} -40 -260 0 0 0.3 0.3 {}
T {MPO: lvt W/L 112/1.2, 20 fingers of 5.6 um (20 x MSP1):
about 70 uA quiescent; L = 1.2 holds it against the
drain voltage (I_q max/min 1.22 at ff_hot), W keeps V_SD
low at VDD - 0.15 V.} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPO W=112 L=1.2 nf=20}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NC}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MNO: lvt W/L 76.8/1.2, 20 fingers of 3.84 um (20 x MSN1).} -40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNO W=76.8 L=1.2 nf=20}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=ND}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {CC1/CC2: MIM 25.5 x 25.5 um, about 1.3 pF each.
RZ1/RZ2: res_high_po 1 x 24 um, about 10 kOhm:
a left-half-plane zero near the output pole
(phase margin 62.8 deg at ff_hot, core extracted).} 300 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CC1 W=25.5 L=25.5 MF=1}
C {lab_pin.sym} 400 -30 0 0 {name=lc1 lab=NC}
C {lab_pin.sym} 400 30 0 0 {name=lc2 lab=M1}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RZ1 W=1 L=24}
C {lab_pin.sym} 500 -30 0 0 {name=lc3 lab=M1}
C {lab_pin.sym} 500 30 0 0 {name=lc4 lab=OUT}
C {lab_pin.sym} 480 0 0 0 {name=lc5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CC2 W=25.5 L=25.5 MF=1}
C {lab_pin.sym} 400 270 0 0 {name=lc6 lab=ND}
C {lab_pin.sym} 400 330 0 0 {name=lc7 lab=M2}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=RZ2 W=1 L=24}
C {lab_pin.sym} 500 270 0 0 {name=lc8 lab=M2}
C {lab_pin.sym} 500 330 0 0 {name=lc9 lab=OUT}
C {lab_pin.sym} 480 300 0 0 {name=lc10 lab=VSS}
T {Wire load until the layout lands.} 700 160 0 0 0.2 0.2 {}
C {capa.sym} 700 300 0 0 {name=Cw_out value=30f}
C {lab_pin.sym} 700 270 0 0 {name=lc11 lab=OUT}
C {lab_pin.sym} 700 330 0 0 {name=lc12 lab=VSS}
C {iopin.sym} 1300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1300 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1300 -40 0 0 {name=p3 lab=NC}
C {ipin.sym} 1300 -10 0 0 {name=p4 lab=ND}
C {opin.sym} 1300 20 0 0 {name=p5 lab=OUT}
