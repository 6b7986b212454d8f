v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INM}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -400 0 0 {name=p6 lab=GP}
C {opin.sym} -400 -360 0 0 {name=p7 lab=GM}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=TRIM}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=TRIMB}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=PRESET}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=PRESETB}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=COMPARE}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=COMPAREB}
C {opin.sym} -400 -80 0 0 {name=p14 lab=DEC}
T {trim_switches: input mux, preset loop switch, VMID divider with its taps, auto-zeroed decision inverter.} -420 -680 0 0 0.2 0.2 {}
T {Normal (TRIM=0): GP=INP, GM=INM.  Trim: GP=REF; PRESET: GM=OUT; COMPARE: GM=REF (REF: VMID, VTH or VTL).} -420 -650 0 0 0.2 0.2 {}
T {GP mux. Pole with 0.3 pF of pair gates, Cw_GP and the junctions must stay above 100 MHz at ss, 1.7 V, -40 C: R_on < about 4k.} 40 -140 0 0 0.2 0.2 {}
T {Ran (ngspice, ss 1.7 V -40 C / tt 1.8 V 27 C / ff 1.9 V 85 C): R_on at mid-rail 1.72k / 0.52k / 0.35k, pole 252 / 748 / 1090 MHz;} 40 -120 0 0 0.2 0.2 {}
T {at 0.15 V 148 to 158 Ohm; at VDD-0.15 V 745 to 819 Ohm, pole 456 MHz or more. Same figures for every GP/GM path.} 40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=GP}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=TRIMB}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=GP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TRIM}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {M1/M2 INP-GP, on in normal mode. The NMOS carries low and mid-rail: 6/0.15 in two fingers} 40 60 0 0 0.2 0.2 {}
T {(4/0.15 in two fingers gave 2.7k at ss cold, mid-rail). The PMOS carries the top: L=1 because} 40 80 0 0 0.2 0.2 {}
T {8/0.35 leaked 0.88 uA at ff, 85 C (0.95 V across, off), 16/1 leaks 14 nA; 16/1 in four fingers.} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=GP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=TRIM}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=REF}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M4 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=GP}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=TRIMB}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=REF}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
T {M3/M4 VMID-GP, on in trim: the mux size. In compare the off input switches' leakage} 540 60 0 0 0.2 0.2 {}
T {flows through M3/M4 and M9/M10, so their R_on turns it into a GP-GM error: 8.8 uV at} 540 80 0 0 0.2 0.2 {}
T {ff, 85 C with INP and INM at opposite rails, 0.06 uV at tt (operating point).} 540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M5 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l17 lab=GM}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=TRIMB}
C {lab_pin.sym} 120 430 0 1 {name=l19 lab=INM}
C {lab_pin.sym} 120 400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M6 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=GM}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=TRIM}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=INM}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=VDD}
T {M5/M6 INM-GM, on in normal mode: same as M1/M2 so both gates see the same pole.} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M7 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l25 lab=GM}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=LOOP}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M8 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l29 lab=GM}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=LOOPB}
C {lab_pin.sym} 820 430 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 820 400 0 1 {name=l32 lab=VDD}
T {M7/M8 OUT-GM loop switch, on in PRESET (LOOP): inside the follower loop, so the mux size and pole.} 540 460 0 0 0.2 0.2 {}
T {Off in normal mode with OUT and GM apart (gain configurations): PMOS L=1 keeps that leakage} 540 480 0 0 0.2 0.2 {}
T {to nA. Its gate charge lands on OUT at the end of PRESET (see M13/M14).} 540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=M9 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l33 lab=GM}
C {lab_pin.sym} 1080 400 0 0 {name=l34 lab=MIDON}
C {lab_pin.sym} 1120 430 0 1 {name=l35 lab=REF}
C {lab_pin.sym} 1120 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=M10 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l37 lab=GM}
C {lab_pin.sym} 1280 400 0 0 {name=l38 lab=MIDB}
C {lab_pin.sym} 1320 430 0 1 {name=l39 lab=REF}
C {lab_pin.sym} 1320 400 0 1 {name=l40 lab=VDD}
T {M9/M10 VMID-GM, on in COMPARE (MIDON): the same as M3/M4, so in compare both gates} 1040 460 0 0 0.2 0.2 {}
T {reach VMID through equal switches.} 1040 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=M11 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l41 lab=DIV_T}
C {lab_pin.sym} 80 800 0 0 {name=l42 lab=TRIMB}
C {lab_pin.sym} 120 830 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 120 800 0 1 {name=l44 lab=VDD}
T {M11/M12 divider enables, standard Vt (low leakage), full-supply gate drive. M11 is 3/0.5 against} 40 860 0 0 0.2 0.2 {}
T {M12's 1/0.5 so both R_on are equal: with M11 at 1/0.5 VMID sat 10 to 14 mV low. Both off in normal mode.} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 1 {name=l45 lab=DIV_T}
C {lab_pin.sym} 300 830 0 1 {name=l46 lab=VTH}
C {sky130_fd_pr/res_high_po.sym} 350 800 0 0 {name=R1B W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 350 770 0 1 {name=l312 lab=VTH}
C {lab_pin.sym} 350 830 0 1 {name=l313 lab=DIV_A}
C {lab_pin.sym} 330 800 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 1 {name=l48 lab=DIV_A}
C {lab_pin.sym} 400 830 0 1 {name=l49 lab=DIV_B}
C {lab_pin.sym} 380 800 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 770 0 1 {name=l51 lab=DIV_B}
C {lab_pin.sym} 500 830 0 1 {name=l52 lab=VMID}
C {lab_pin.sym} 480 800 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 1 {name=l54 lab=VMID}
C {lab_pin.sym} 600 830 0 1 {name=l55 lab=DIV_C}
C {lab_pin.sym} 580 800 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=R5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 770 0 1 {name=l57 lab=DIV_C}
C {lab_pin.sym} 700 830 0 1 {name=l58 lab=DIV_D}
C {lab_pin.sym} 680 800 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 1 {name=l60 lab=DIV_D}
C {lab_pin.sym} 800 830 0 1 {name=l61 lab=VTL}
C {sky130_fd_pr/res_high_po.sym} 850 800 0 0 {name=R6B W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 770 0 1 {name=l315 lab=VTL}
C {lab_pin.sym} 850 830 0 1 {name=l316 lab=DIV_N}
C {lab_pin.sym} 830 800 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l62 lab=VSS}
T {R1..R6 res_high_po 0.35 um wide, 100 um a segment (R1 and R6 as two halves of 50 um each): equal halves give VDD/2, and the taps VTH and VTL sit one twelfth of the string from either end, about 0.15 V from each rail. Ran: 2.91 to 2.97 uA,} 240 900 0 0 0.2 0.2 {}
T {VMID within 2.7 mV of VDD/2 at the three corners, inside 1 mV of its final value within 1.5 us} 240 920 0 0 0.2 0.2 {}
T {of the trim enable (Thevenin 150k on the switch and gate load). Repeated segments, no m=.} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l63 lab=DIV_N}
C {lab_pin.sym} 980 800 0 0 {name=l64 lab=TRIM}
C {lab_pin.sym} 1020 830 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1200 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1170 0 1 {name=l67 lab=X}
C {lab_pin.sym} 100 1230 0 1 {name=l68 lab=OUT}
T {C1 coupling, 12 x 12 um (about 0.3 pF): far above the inverter input, X's junctions and Cw_X,} 40 1280 0 0 0.2 0.2 {}
T {so OUT's move reaches X almost whole (ran: 0.96 to 0.99), and switch charge lands on 0.3 pF.} 40 1300 0 0 0.2 0.2 {}
T {Top plate (c0) on the high-impedance node X, the met3 plate on OUT.} 40 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l69 lab=X}
C {lab_pin.sym} 280 1200 0 0 {name=l70 lab=TRIMB}
C {lab_pin.sym} 320 1230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l72 lab=VSS}
T {M15 holds X at VSS outside trim so x1 draws no current. Standard Vt, L=0.5, minimum W:} 240 1360 0 0 0.2 0.2 {}
T {its leakage discharges X during COMPARE, and its gate drive is the full supply.} 240 1380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 1200 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 1200 0 0 {name=l73 lab=X}
C {lab_pin.sym} 540 1200 0 1 {name=l74 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l75 lab=Y}
C {lab_pin.sym} 680 1200 0 0 {name=l76 lab=PRESET}
C {lab_pin.sym} 720 1230 0 1 {name=l77 lab=X}
C {lab_pin.sym} 720 1200 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l79 lab=Y}
C {lab_pin.sym} 880 1200 0 0 {name=l80 lab=PRESETB}
C {lab_pin.sym} 920 1230 0 1 {name=l81 lab=X}
C {lab_pin.sym} 920 1200 0 1 {name=l82 lab=VDD}
T {M13/M14 auto-zero gate X-Y, on in PRESET: lvt so it conducts at x1's trip point at ss cold.} 640 1420 0 0 0.2 0.2 {}
T {Minimum width for the least charge; PMOS L=1 for low leakage between Y and X (Y at VDD, X at VSS} 640 1440 0 0 0.2 0.2 {}
T {in normal mode). Ran: X steps 0.4 to 2.1 mV down when PRESET ends, 0.43 to 2.13 mV referred to} 640 1460 0 0 0.2 0.2 {}
T {OUT (this includes M7/M8's charge on OUT through the bench's 1 kOhm), against 10 mV moves.} 640 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 1200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 1200 0 0 {name=l83 lab=Y}
C {lab_pin.sym} 1140 1200 0 1 {name=l84 lab=DEC}
T {x1 self-biases in PRESET (X=Y at its trip point); x2 has the same trip point, so DEC = 1} 1040 1260 0 0 0.2 0.2 {}
T {when OUT rose during COMPARE. Ran: +/-5, 10, 20 mV moves from 0.3, 0.9, 1.5 V decided right} 1040 1280 0 0 0.2 0.2 {}
T {into a dfxtp_1 at the three corners. Supply in PRESET 3.5 uA (ss) to 58 uA (ff), trim only.} 1040 1300 0 0 0.2 0.2 {}
C {capa.sym} 100 1600 0 0 {name=Cw_GP m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 1570 0 1 {name=l85 lab=GP}
C {lab_pin.sym} 100 1630 0 1 {name=l86 lab=VSS}
C {capa.sym} 250 1600 0 0 {name=Cw_GM m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 250 1570 0 1 {name=l87 lab=GM}
C {lab_pin.sym} 250 1630 0 1 {name=l88 lab=VSS}
C {capa.sym} 400 1600 0 0 {name=Cw_X m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1570 0 1 {name=l89 lab=X}
C {lab_pin.sym} 400 1630 0 1 {name=l90 lab=VSS}
C {capa.sym} 550 1600 0 0 {name=Cw_VMID m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 550 1570 0 1 {name=l91 lab=VMID}
C {lab_pin.sym} 550 1630 0 1 {name=l92 lab=VSS}
T {Estimated wire loads until layout: GP, GM run to the pair's cross-quad (30f); X is local (2f);} 40 1680 0 0 0.2 0.2 {}
T {VMID runs to both muxes (20f).} 40 1700 0 0 0.2 0.2 {}
T {Normal mode supply of the leaf, ran: 0.02 nA (ss), 0.02 nA (tt), 2.4 nA (ff, 85 C): leakage only.} 40 1730 0 0 0.2 0.2 {}
T {Not run: mismatch, extracted layout, the whole amplifier around these switches.} 40 1750 0 0 0.2 0.2 {}
T {x3..x6 make before break: each switch of GM stays on until the other's gate has turned on,} 40 1900 0 0 0.2 0.2 {}
T {so GM never floats between PRESET and COMPARE whichever edge comes first; TRIM low opens both.} 40 1920 0 0 0.2 0.2 {}
C {sky130_stdcells/o21ai_1.sym} 200 2040 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 120 2000 0 0 {name=l200 lab=PRESET}
C {lab_pin.sym} 120 2040 0 0 {name=l201 lab=MIDB}
C {lab_pin.sym} 120 2080 0 0 {name=l202 lab=TRIM}
C {lab_pin.sym} 280 2040 0 1 {name=l203 lab=LOOPB}
C {sky130_stdcells/inv_1.sym} 400 2040 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 2040 0 0 {name=l204 lab=LOOPB}
C {lab_pin.sym} 440 2040 0 1 {name=l205 lab=LOOP}
C {sky130_stdcells/o21ai_1.sym} 700 2040 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 620 2000 0 0 {name=l206 lab=COMPARE}
C {lab_pin.sym} 620 2040 0 0 {name=l207 lab=LOOPB}
C {lab_pin.sym} 620 2080 0 0 {name=l208 lab=TRIM}
C {lab_pin.sym} 780 2040 0 1 {name=l209 lab=MIDB}
C {sky130_stdcells/inv_1.sym} 900 2040 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 2040 0 0 {name=l210 lab=MIDB}
C {lab_pin.sym} 940 2040 0 1 {name=l211 lab=MIDON}
T {Tap mux: REF, which M3/M4 and M9/M10 take in trim, is VMID, VTH (TAPH) or VTL (TAPL). Each leg is a} 40 2200 0 0 0.2 0.2 {}
T {transmission gate of M3/M4's sizes: the NMOS carries VTL and VMID, the PMOS VTH. x7..x10 make the gate lines.} 40 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2300 0 0 {name=M16 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2270 0 1 {name=l400 lab=REF}
C {lab_pin.sym} 80 2300 0 0 {name=l401 lab=MIDSEL}
C {lab_pin.sym} 120 2330 0 1 {name=l402 lab=VMID}
C {lab_pin.sym} 120 2300 0 1 {name=l403 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2300 0 0 {name=M17 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l404 lab=REF}
C {lab_pin.sym} 280 2300 0 0 {name=l405 lab=MIDSELB}
C {lab_pin.sym} 320 2330 0 1 {name=l406 lab=VMID}
C {lab_pin.sym} 320 2300 0 1 {name=l407 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2300 0 0 {name=M18 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l408 lab=REF}
C {lab_pin.sym} 480 2300 0 0 {name=l409 lab=TAPH}
C {lab_pin.sym} 520 2330 0 1 {name=l410 lab=VTH}
C {lab_pin.sym} 520 2300 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2300 0 0 {name=M19 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2270 0 1 {name=l412 lab=REF}
C {lab_pin.sym} 680 2300 0 0 {name=l413 lab=TAPHB}
C {lab_pin.sym} 720 2330 0 1 {name=l414 lab=VTH}
C {lab_pin.sym} 720 2300 0 1 {name=l415 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2300 0 0 {name=M20 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2270 0 1 {name=l416 lab=REF}
C {lab_pin.sym} 880 2300 0 0 {name=l417 lab=TAPL}
C {lab_pin.sym} 920 2330 0 1 {name=l418 lab=VTL}
C {lab_pin.sym} 920 2300 0 1 {name=l419 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2300 0 0 {name=M21 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 2270 0 1 {name=l420 lab=REF}
C {lab_pin.sym} 1080 2300 0 0 {name=l421 lab=TAPLB}
C {lab_pin.sym} 1120 2330 0 1 {name=l422 lab=VTL}
C {lab_pin.sym} 1120 2300 0 1 {name=l423 lab=VDD}
C {sky130_stdcells/nor2_1.sym} 200 2500 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 2480 0 0 {name=l450 lab=TAPH}
C {lab_pin.sym} 140 2520 0 0 {name=l451 lab=TAPL}
C {lab_pin.sym} 260 2500 0 1 {name=l452 lab=MIDSEL}
C {sky130_stdcells/inv_1.sym} 400 2500 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 2500 0 0 {name=l453 lab=MIDSEL}
C {lab_pin.sym} 440 2500 0 1 {name=l454 lab=MIDSELB}
C {sky130_stdcells/inv_1.sym} 600 2500 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 2500 0 0 {name=l455 lab=TAPH}
C {lab_pin.sym} 640 2500 0 1 {name=l456 lab=TAPHB}
C {sky130_stdcells/inv_1.sym} 800 2500 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 2500 0 0 {name=l457 lab=TAPL}
C {lab_pin.sym} 840 2500 0 1 {name=l458 lab=TAPLB}
C {capa.sym} 1000 2500 0 0 {name=Cw_REF m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 2470 0 1 {name=l459 lab=REF}
C {lab_pin.sym} 1000 2530 0 1 {name=l460 lab=VSS}
C {ipin.sym} -400 -40 0 0 {name=p15 lab=TAPH}
C {ipin.sym} -400 0 0 0 {name=p16 lab=TAPL}
