v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_pairs: complementary NMOS and PMOS input pairs (lvt) with their tails and trim slices.
Gates GP (non-inverting) and GM (inverting). The GP devices drain to the right-hand folding
nodes FB (NMOS) and GB (PMOS), which feed the output side of the summing stage.
Both pairs run in weak inversion at VDD/2, so gm_n + gm_p is about 240 uS at tt.
Each pair's slice (one device on GP, one on GM, drains tied) carries a fixed share of its
pair's current to the trim dividers (DTN, DTP), and nothing of the signal.} -40 -300 0 0 0.3 0.3 {}
T {MN1/MN2: lvt, W/L 10/0.5 in 2.5 um fingers, 6.4 uA each.
lvt: V_GS about 0.45 V leaves the tail
0.3 V at a common mode of 0.85 V (ss, -40 C).
L = 0.5 for matching and output resistance.} -40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=10 L=0.5 nf=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=FB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN2 W=10 L=0.5 nf=4}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=FA}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=GM}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {MNT: tail, 15 uA: eight fingers of the
bias diode (nfet_01v8 W/L 2/2 at 2 uA), so it
follows the PMOS tail over the corners;
L = 2 for output resistance.} 380 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNT W=16 L=2 nf=8}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=TN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MP1/MP2: lvt, W/L 40/0.5, 6 uA each:
four times the NMOS width for a like gm
in weak inversion; V_SG about 0.5 V keeps
the pair on down to 0.15 V at the input.} -40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP1 W=40 L=0.5 nf=4}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=TP}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=GP}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=GB}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MP2 W=40 L=0.5 nf=4}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=TP}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=GM}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=GA}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=VDD}
T {MPT: tail, 15 uA: eight fingers of the
bias diode (pfet_01v8 W/L 12/2 at 2 uA).} 380 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPT W=96 L=2 nf=8}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=TP}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VDD}
C {iopin.sym} 900 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 900 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} 900 -40 0 0 {name=p3 lab=GP}
C {ipin.sym} 900 -10 0 0 {name=p4 lab=GM}
C {ipin.sym} 900 20 0 0 {name=p5 lab=VBN}
C {ipin.sym} 900 50 0 0 {name=p6 lab=VBP}
C {iopin.sym} 900 80 0 0 {name=p7 lab=FA}
C {iopin.sym} 900 110 0 0 {name=p8 lab=FB}
C {iopin.sym} 900 140 0 0 {name=p9 lab=GA}
C {iopin.sym} 900 170 0 0 {name=p10 lab=GB}
T {MPSW: current switch, lvt W/L 44/1 with its gate on the
cascode bias VCP. It takes the P tail's current once TP rises
to about VCP + 0.5 V, so the P pair is off above about
VDD - 0.55 V at every corner (0.2% left at VDD - 0.15 V, ff, 85 C;
43% without it). TP's ceiling then sits at FA's level (MP7 of the
summing stage, lvt at a like density, also hangs from VCP), where
the PMOS slice shares it.} 380 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 560 0 0 {name=MPSW W=44 L=1 nf=4}
C {lab_pin.sym} 420 530 0 0 {name=l25 lab=TP}
C {lab_pin.sym} 380 560 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 420 590 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 560 0 0 {name=l28 lab=VDD}
C {ipin.sym} 900 200 0 0 {name=p11 lab=VCP}
T {MN3/MN4: the NMOS slice, lvt W/L 2.5/0.5 each: one
finger of the pair's, so it takes 18% of the tail
(2.8 uA at tt) where the NMOS pair conducts and
stops exactly where the pair stops.} -40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -560 0 0 {name=MN3 W=2.5 L=0.5 nf=1}
C {lab_pin.sym} 20 -590 0 0 {name=l29 lab=DTN}
C {lab_pin.sym} -20 -560 0 0 {name=l30 lab=GP}
C {lab_pin.sym} 20 -530 0 0 {name=l31 lab=TN}
C {lab_pin.sym} 20 -560 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -560 0 0 {name=MN4 W=2.5 L=0.5 nf=1}
C {lab_pin.sym} 220 -590 0 0 {name=l33 lab=DTN}
C {lab_pin.sym} 180 -560 0 0 {name=l34 lab=GM}
C {lab_pin.sym} 220 -530 0 0 {name=l35 lab=TN}
C {lab_pin.sym} 220 -560 0 0 {name=l36 lab=VSS}
T {MP3/MP4: the PMOS slice, lvt W/L 13/0.5 each, a
finger of the pair's made 1.3 times wider so that its
unit matches the NMOS slice's and the ungated DAC's:
20% of the tail at VDD/2 (2.6 uA at the low tap at tt,
where its drains have less V_SD than the pair's).} -40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP3 W=13 L=0.5 nf=1}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=TP}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=GP}
C {lab_pin.sym} 20 830 0 0 {name=l39 lab=DTP}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MP4 W=13 L=0.5 nf=1}
C {lab_pin.sym} 220 770 0 0 {name=l41 lab=TP}
C {lab_pin.sym} 180 800 0 0 {name=l42 lab=GM}
C {lab_pin.sym} 220 830 0 0 {name=l43 lab=DTP}
C {lab_pin.sym} 220 800 0 0 {name=l44 lab=VDD}
C {iopin.sym} 900 230 0 0 {name=p12 lab=DTN}
C {iopin.sym} 900 260 0 0 {name=p13 lab=DTP}
