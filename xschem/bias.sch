v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier (MB1..MB4, RB) with start-up (MS0..MS2), and what it feeds: the cascode
gate voltages VCN and VCP, the two translinear stacks that give VNAB and VPAB to the class-AB
control, and the reference current of the trim DAC (IDAC, sourced into its IREF).
Core current I = 2 uA at tt; gm of the multiplier's devices tracks 1/RB, and so do the tails
(VBN, VBP) and the DAC's unit, so the trim step follows the input pairs' gm.} -40 -420 0 0 0.3 0.3 {}
T {MB1: nfet_01v8 W/L 2/2, the NMOS unit
(the tails are 6 units, the P-stack sink 2).} -40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 W=2 L=2 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MB2A..D: four repeated units, K = 4,
with RB in their common source.} 160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB2A W=2 L=2 nf=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=RS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB2B W=2 L=2 nf=1}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=RS}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB2C W=2 L=2 nf=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=RS}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MB2D W=2 L=2 nf=1}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=RS}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=VSS}
T {RB1..RB4: res_high_po 1 x 25 um in series,
about 33 kOhm, sets 2 uA at tt.} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RB1 W=1 L=25}
C {lab_pin.sym} 700 -30 0 0 {name=l21 lab=RS}
C {lab_pin.sym} 700 30 0 0 {name=l22 lab=R1}
C {lab_pin.sym} 680 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB2 W=1 L=25}
C {lab_pin.sym} 800 -30 0 0 {name=l24 lab=R1}
C {lab_pin.sym} 800 30 0 0 {name=l25 lab=R2}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RB3 W=1 L=25}
C {lab_pin.sym} 900 -30 0 0 {name=l27 lab=R2}
C {lab_pin.sym} 900 30 0 0 {name=l28 lab=R3}
C {lab_pin.sym} 880 0 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RB4 W=1 L=25}
C {lab_pin.sym} 1000 -30 0 0 {name=l30 lab=R3}
C {lab_pin.sym} 1000 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l32 lab=VSS}
T {MB3/MB4: pfet_01v8 W/L 12/2, the PMOS unit
(tails 6 units, summing sources 8.25).} -40 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MB3 W=12 L=2 nf=1}
C {lab_pin.sym} 20 -130 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 -70 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 20 -100 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MB4 W=12 L=2 nf=1}
C {lab_pin.sym} 220 -130 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 220 -70 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 220 -100 0 0 {name=l40 lab=VDD}
T {Start-up: while VBN is low, MS0 (a weak, always-on pull-up, under 0.5 uA)
holds SU high and MS1 pulls VBP down; once VBN is up, MS2 pulls SU low.} -40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MS0 W=0.42 L=20 nf=1}
C {lab_pin.sym} 20 220 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 20 280 0 0 {name=l43 lab=SU}
C {lab_pin.sym} 20 250 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MS2 W=2 L=1 nf=1}
C {lab_pin.sym} 220 220 0 0 {name=l45 lab=SU}
C {lab_pin.sym} 180 250 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 220 280 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MS1 W=0.5 L=1 nf=1}
C {lab_pin.sym} 420 220 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 380 250 0 0 {name=l50 lab=SU}
C {lab_pin.sym} 420 280 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l52 lab=VSS}
T {VCN: 1 uA (MC1S, half a PMOS unit) into an lvt diode W/L 0.5/4:
the bottom cascodes' gate, about 0.75 V, leaves the mirror 0.19 V.
VCP: 1 uA (MC2S, half an NMOS unit) from an lvt diode W/L 2/3:
leaves the summing sources about 0.17 V below VDD.} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MC1S W=6 L=2 nf=1}
C {lab_pin.sym} 20 470 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 20 530 0 0 {name=l55 lab=VCN}
C {lab_pin.sym} 20 500 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MC1 W=0.5 L=4 nf=1}
C {lab_pin.sym} 220 470 0 0 {name=l57 lab=VCN}
C {lab_pin.sym} 180 500 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 220 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MC2 W=2 L=3 nf=1}
C {lab_pin.sym} 420 470 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l62 lab=VCP}
C {lab_pin.sym} 420 530 0 0 {name=l63 lab=VCP}
C {lab_pin.sym} 420 500 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MC2S W=1 L=2 nf=1}
C {lab_pin.sym} 620 470 0 0 {name=l65 lab=VCP}
C {lab_pin.sym} 580 500 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 620 530 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l68 lab=VSS}
T {N stack: 4 uA (MSNS, two PMOS units) into MSN2 (= MN18, W/L 2/0.5)
over MSN1 (one 0.8 um finger of the output NMOS): VNAB.
P stack: 4 uA (MSPS, two NMOS units) from MSP2 (= MP17, W/L 4/0.5, body
on its source) under MSP1 (one 2.25 um finger of the output PMOS): VPAB.} -40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSNS W=24 L=2 nf=2}
C {lab_pin.sym} 20 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=VNAB}
C {lab_pin.sym} 20 800 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MSN2 W=2 L=0.5 nf=1}
C {lab_pin.sym} 220 770 0 0 {name=l73 lab=VNAB}
C {lab_pin.sym} 180 800 0 0 {name=l74 lab=VNAB}
C {lab_pin.sym} 220 830 0 0 {name=l75 lab=SN}
C {lab_pin.sym} 220 800 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MSN1 W=0.8 L=0.5 nf=1}
C {lab_pin.sym} 420 770 0 0 {name=l77 lab=SN}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=SN}
C {lab_pin.sym} 420 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MSP1 W=2.25 L=0.5 nf=1}
C {lab_pin.sym} 620 770 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l82 lab=SP}
C {lab_pin.sym} 620 830 0 0 {name=l83 lab=SP}
C {lab_pin.sym} 620 800 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MSP2 W=4 L=0.5 nf=1}
C {lab_pin.sym} 820 770 0 0 {name=l85 lab=SP}
C {lab_pin.sym} 780 800 0 0 {name=l86 lab=VPAB}
C {lab_pin.sym} 820 830 0 0 {name=l87 lab=VPAB}
C {lab_pin.sym} 820 800 0 0 {name=l88 lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MSPS W=4 L=2 nf=1}
C {lab_pin.sym} 1020 770 0 0 {name=l89 lab=VPAB}
C {lab_pin.sym} 980 800 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1020 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l92 lab=VSS}
T {MDAC: 0.67 uA, a third of a PMOS unit, into the DAC's IREF (16 units there):
Iu near 42 nA at tt; the step, 2 Iu/(gm_n + gm_p), near 0.4 mV at tt and under 0.48 mV at ff, 85 C.} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MDAC W=4 L=2 nf=1}
C {lab_pin.sym} 20 970 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 20 1030 0 0 {name=l95 lab=IDAC}
C {lab_pin.sym} 20 1000 0 0 {name=l96 lab=VDD}
C {iopin.sym} 1300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1300 -70 0 0 {name=p2 lab=VSS}
C {opin.sym} 1300 -40 0 0 {name=p3 lab=VBN}
C {opin.sym} 1300 -10 0 0 {name=p4 lab=VBP}
C {opin.sym} 1300 20 0 0 {name=p5 lab=VCN}
C {opin.sym} 1300 50 0 0 {name=p6 lab=VCP}
C {opin.sym} 1300 80 0 0 {name=p7 lab=VNAB}
C {opin.sym} 1300 110 0 0 {name=p8 lab=VPAB}
C {opin.sym} 1300 140 0 0 {name=p9 lab=IDAC}
