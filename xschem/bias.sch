v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier, cascode gates and the four translinear stacks} -40 -420 0 0 0.3 0.3 {}
T {MB1: nfet W/L 2/2, the NMOS unit (2 uA at tt).} -40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 W=2 L=2 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MB2A..D: K = 4, RB in their source.} 160 -250 0 0 0.2 0.2 {}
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
about 33 kOhm: 2 uA at tt.} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RB1 W=1 L=25}
C {lab_pin.sym} 700 -30 0 0 {name=lr1 lab=RS}
C {lab_pin.sym} 700 30 0 0 {name=lr2 lab=R1}
C {lab_pin.sym} 680 0 0 0 {name=lr3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB2 W=1 L=25}
C {lab_pin.sym} 800 -30 0 0 {name=lr4 lab=R1}
C {lab_pin.sym} 800 30 0 0 {name=lr5 lab=R2}
C {lab_pin.sym} 780 0 0 0 {name=lr6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RB3 W=1 L=25}
C {lab_pin.sym} 900 -30 0 0 {name=lr7 lab=R2}
C {lab_pin.sym} 900 30 0 0 {name=lr8 lab=R3}
C {lab_pin.sym} 880 0 0 0 {name=lr9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RB4 W=1 L=25}
C {lab_pin.sym} 1000 -30 0 0 {name=lr10 lab=R3}
C {lab_pin.sym} 1000 30 0 0 {name=lr11 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=lr12 lab=VSS}
T {MB3/MB4: pfet W/L 12/2, the PMOS unit.} -40 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MB3 W=12 L=2 nf=1}
C {lab_pin.sym} 20 -130 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 20 -70 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 20 -100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MB4 W=12 L=2 nf=1}
C {lab_pin.sym} 220 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 220 -70 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 220 -100 0 0 {name=l28 lab=VDD}
T {Start-up: MS0 (under 0.5 uA) holds SU high while VBN is low;
MS1 then pulls VBP down; MS2 ends it.} -40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MS0 W=0.42 L=20 nf=1}
C {lab_pin.sym} 20 220 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 280 0 0 {name=l31 lab=SU}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MS2 W=2 L=1 nf=1}
C {lab_pin.sym} 220 220 0 0 {name=l33 lab=SU}
C {lab_pin.sym} 180 250 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 220 280 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MS1 W=0.5 L=1 nf=1}
C {lab_pin.sym} 420 220 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 380 250 0 0 {name=l38 lab=SU}
C {lab_pin.sym} 420 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l40 lab=VSS}
T {VCN: 1 uA into lvt W/L 0.5/8 (MC1): the mirror keeps about 0.2 V.
VCP: 1 uA from lvt W/L 1.4/3 (MC2): MP5/MP6 keep 0.15 to 0.28 V.} -40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MC1S W=6 L=2 nf=1}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=VCN}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MC1 W=0.5 L=8 nf=1}
C {lab_pin.sym} 220 470 0 0 {name=l45 lab=VCN}
C {lab_pin.sym} 180 500 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 220 530 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MC2 W=1.4 L=3 nf=1}
C {lab_pin.sym} 420 470 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l50 lab=VCP}
C {lab_pin.sym} 420 530 0 0 {name=l51 lab=VCP}
C {lab_pin.sym} 420 500 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MC2S W=1 L=2 nf=1}
C {lab_pin.sym} 620 470 0 0 {name=l53 lab=VCP}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 620 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l56 lab=VSS}
T {Class-AB stacks, 3.5 uA each (1.75 units): VNAB over MSN2 (= MN18)
on MSN1 (one MNO finger); VPAB under MSP2 (= MP17) on MSP1 (one MPO finger).} -40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSNS W=21 L=2 nf=2}
C {lab_pin.sym} 20 770 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 20 830 0 0 {name=l59 lab=VNAB}
C {lab_pin.sym} 20 800 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MSN2 W=16 L=0.5 nf=2}
C {lab_pin.sym} 220 770 0 0 {name=l61 lab=VNAB}
C {lab_pin.sym} 180 800 0 0 {name=l62 lab=VNAB}
C {lab_pin.sym} 220 830 0 0 {name=l63 lab=SN}
C {lab_pin.sym} 220 800 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MSN1 W=3.84 L=1.2 nf=1}
C {lab_pin.sym} 420 770 0 0 {name=l65 lab=SN}
C {lab_pin.sym} 380 800 0 0 {name=l66 lab=SN}
C {lab_pin.sym} 420 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MSP1 W=5.6 L=1.2 nf=1}
C {lab_pin.sym} 620 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l70 lab=SP}
C {lab_pin.sym} 620 830 0 0 {name=l71 lab=SP}
C {lab_pin.sym} 620 800 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MSP2 W=16 L=0.5 nf=2}
C {lab_pin.sym} 820 770 0 0 {name=l73 lab=SP}
C {lab_pin.sym} 780 800 0 0 {name=l74 lab=VPAB}
C {lab_pin.sym} 820 830 0 0 {name=l75 lab=VPAB}
C {lab_pin.sym} 820 800 0 0 {name=l76 lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MSPS W=3.5 L=2 nf=1}
C {lab_pin.sym} 1020 770 0 0 {name=l77 lab=VPAB}
C {lab_pin.sym} 980 800 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 1020 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l80 lab=VSS}
T {Floating-source stacks, 5.2 uA each (2.6 units): VPF under MFP2 (= MP15)
on MFP1 (a quarter of MP5); VNF over MFN2 (= MN16) on MFN1 (a quarter of MN9).
1.3 times the first build's 4 uA: the tails grew by the slices, and each tail's current
reaches the folding nodes only where its pair conducts; with 4 uA the output's quiescent
current moved by 1.294 over the input range at ff, 85 C, with 5.2 uA by 1.241.} -40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MFP1 W=20 L=2 nf=2}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=SF}
C {lab_pin.sym} 20 1130 0 0 {name=l83 lab=SF}
C {lab_pin.sym} 20 1100 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=MFP2 W=2 L=1 nf=1}
C {lab_pin.sym} 220 1070 0 0 {name=l85 lab=SF}
C {lab_pin.sym} 180 1100 0 0 {name=l86 lab=VPF}
C {lab_pin.sym} 220 1130 0 0 {name=l87 lab=VPF}
C {lab_pin.sym} 220 1100 0 0 {name=l88 lab=SF}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MFPS W=5.2 L=2 nf=1}
C {lab_pin.sym} 420 1070 0 0 {name=l89 lab=VPF}
C {lab_pin.sym} 380 1100 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 420 1130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MFNS W=31.2 L=2 nf=2}
C {lab_pin.sym} 620 1070 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 620 1130 0 0 {name=l95 lab=VNF}
C {lab_pin.sym} 620 1100 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=MFN2 W=1 L=1 nf=1}
C {lab_pin.sym} 820 1070 0 0 {name=l97 lab=VNF}
C {lab_pin.sym} 780 1100 0 0 {name=l98 lab=VNF}
C {lab_pin.sym} 820 1130 0 0 {name=l99 lab=TF}
C {lab_pin.sym} 820 1100 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=MFN1 W=3 L=2 nf=1}
C {lab_pin.sym} 1020 1070 0 0 {name=l101 lab=TF}
C {lab_pin.sym} 980 1100 0 0 {name=l102 lab=TF}
C {lab_pin.sym} 1020 1130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 1100 0 0 {name=l104 lab=VSS}
C {iopin.sym} 1300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1300 -70 0 0 {name=p2 lab=VSS}
C {opin.sym} 1300 -40 0 0 {name=p3 lab=VBN}
C {opin.sym} 1300 -10 0 0 {name=p4 lab=VBP}
C {opin.sym} 1300 20 0 0 {name=p5 lab=VCN}
C {opin.sym} 1300 50 0 0 {name=p6 lab=VCP}
C {opin.sym} 1300 80 0 0 {name=p7 lab=VNAB}
C {opin.sym} 1300 110 0 0 {name=p8 lab=VPAB}
C {opin.sym} 1300 140 0 0 {name=p9 lab=VPF}
C {opin.sym} 1300 170 0 0 {name=p10 lab=VNF}
T {MDAC, MDAC2: the ungated DAC's reference, 0.51 uA at tt into its IREF (22 units: 23 nA a unit).
pfet_01v8 W 12 each: the bias diode's and the tails' finger width, so the unit follows the tail
currents over the corners (0.74 and 1.36 of tt at ss_cold and ff_hot; a narrow W/L 0.9/2 gave
0.86 and 1.23). L 12.5, not 12: the trim step at ss, 85 C, 1.7 V was 0.490 mV (limit 0.48).
Two devices, not one: the reference node's 26 pF settles twice as fast after a power-up (D31).} -40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1450 0 0 {name=MDAC W=12 L=12.5 nf=1}
C {lab_pin.sym} 20 1420 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} -20 1450 0 0 {name=l301 lab=VBP}
C {lab_pin.sym} 20 1480 0 0 {name=l302 lab=IDAC}
C {lab_pin.sym} 20 1450 0 0 {name=l303 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1450 0 0 {name=MDAC2 W=12 L=12.5 nf=1}
C {lab_pin.sym} 220 1420 0 0 {name=l304 lab=VDD}
C {lab_pin.sym} 180 1450 0 0 {name=l305 lab=VBP}
C {lab_pin.sym} 220 1480 0 0 {name=l306 lab=IDAC}
C {lab_pin.sym} 220 1450 0 0 {name=l307 lab=VDD}
C {opin.sym} 1300 200 0 0 {name=p11 lab=IDAC}
