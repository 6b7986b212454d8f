v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage: class-AB common-source output devices (lvt) driven at NC and ND, and two Miller
branches, Cc (cap_mim_m3_1) in series with Rz (res_high_po) from each gate to OUT. Nothing in the
compensation is ever switched.} -40 -300 0 0 0.3 0.3 {}
T {MPO: lvt W/L 45/0.5 in 20 fingers of 2.25 um:
80 to 90 uA quiescent (20 x the P stack's lower
diode, one finger of the same width); V_SG of
0.37 V at ff, 85 C is the summing stage's headroom;
drives 75 uA into the load at 0.15 V from VDD.} -40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPO W=45 L=0.5 nf=20}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NC}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MNO: lvt W/L 16/0.5 in 20 fingers of 0.8 um
(20 x the N stack's lower diode, one finger);
gm_n + gm_p about 2 mS puts the output pole
near 30 MHz with 10 pF.} -40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNO W=16 L=0.5 nf=20}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=ND}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {CC1/CC2: 25.5 x 25.5 um MIM, about 1.3 pF each:
the gates move together, so 2.6 pF sets
GBW = (gm_n + gm_p)/(2 pi 2 Cc), about 12 MHz.
RZ1/RZ2: res_high_po 1 x 2 um, about 0.9 kOhm,
above 1/gm_out so the zero lies in the left half-plane.} 300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CC1 W=25.5 L=25.5 MF=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=NC}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=M1}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RZ1 W=1 L=2}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=M1}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=OUT}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CC2 W=25.5 L=25.5 MF=1}
C {lab_pin.sym} 400 270 0 0 {name=l14 lab=ND}
C {lab_pin.sym} 400 330 0 0 {name=l15 lab=M2}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=RZ2 W=1 L=2}
C {lab_pin.sym} 500 270 0 0 {name=l16 lab=M2}
C {lab_pin.sym} 500 330 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 480 300 0 0 {name=l18 lab=VSS}
T {Estimated wire load until the layout lands.} 700 130 0 0 0.2 0.2 {}
C {capa.sym} 700 300 0 0 {name=Cw_out value=30f}
C {lab_pin.sym} 700 270 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 700 330 0 0 {name=l20 lab=VSS}
C {iopin.sym} 900 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 900 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} 900 -40 0 0 {name=p3 lab=NC}
C {ipin.sym} 900 -10 0 0 {name=p4 lab=ND}
C {opin.sym} 900 20 0 0 {name=p5 lab=OUT}
