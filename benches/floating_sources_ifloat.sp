* floating_sources ifloat: the floating source's current at VDD/2
Xdut 0 na nb nc nd vpab vnab vpf vnf floating_sources
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* the bias cell at the same corner: VPF, VNF (MFP1/MFP2/MFPS, MFN1/MFN2/MFNS), VPAB, VNAB,
* VCP, VCN, and VBN/VBP for the folding nodes' currents below
* Its schematic (make netlists) is a part of the bench, as the hand-written devices are: as a cell of
* the configuration, with no layout, it would keep the row on the schematic. The ports are those of
* the netlist's first line.
.subckt bias VDD VSS VBN VBP VCN VCP VNAB VPAB VPF VNF IDAC
.include ../build/netlist/bias.spice
.ends bias
Xbias vdd 0 vbn vbp vcn vcp vnab vpab vpf vnf idac bias
Vidac idac 0 {vdd/2}

* hold NA and NB with the summing stage's left branch (MP5/MP7 and MN9/MN11)
XMP5 fa na_s vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036
XMP7 na_s vcp fa vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036
XMN11 nb_s vcn ga 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XMN9 ga nb_s 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242

* FA: the NMOS pair's half (MN2 on three of MNT's eight fingers, gate at VDD/2), and the NMOS
* slice's and the ungated DAC's halves at mid-code, 1.2 bias units (the amplifier's operating point
* has about 2.4 uA at tt)
XMN2 fa_p cm tn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=5 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XMNT tn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
XMDAC fa_d vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2.4 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 nrd=0.12 nrs=0.12
Vfap fa fa_p 0
Vfad fa fa_d 0

* GA: the PMOS pair's half with the PMOS slice's half (MP2 on four of MPT's eight fingers, gate
* at VDD/2) and half of MPSW, the tail's current switch on VCP
XMPT tp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad=5.22 as=10.44 pd=36.58 ps=73.16 nrd=0.00806 nrs=0.00806
XMP2 ga_p cm tp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
XMPSW 0 vcp tp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=22 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 nrd=0.0132 nrs=0.0132
Vgap ga_p ga 0

* read the floating source's current at NA and NB
Vna na_s na 0
Vnb nb nb_s 0

* hold NC and ND with two fingers of each output device as diodes
* Two fingers carry the class-AB branch (7 to 8 uA at tt) at about the current density of the
* output devices' 20 fingers at their quiescent current (73 uA at tt).
XMPO nc_s nc_s vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=11.2 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56 nrd=0.0259 nrs=0.0259
XMNO nd_s nd_s 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.2 W=7.68 nf=2 ad=1.114 as=2.227 pd=8.26 ps=16.52 nrd=0.0378 nrs=0.0378
Vnc nc_s nc 0
Vnd nd nd_s 0

* a bias unit (MB1's size from VBN) into VDD, to report the beta multiplier's current
XMU iu_s vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Viu vdd iu_s 0

.control
op
print v(vbn) v(vbp) v(vcp) v(vcn) v(vpf) v(vnf) v(vpab) v(vnab)
print v(na) v(nb) v(nc) v(nd) v(fa) v(ga) v(tn) v(tp)

* the floating source's current, and the stand-ins' currents
let ifloat_ua = i(vna)*1e6
let ifloat_nb_ua = i(vnb)*1e6
let iab_ua = i(vnc)*1e6
let ifa_ua = (i(vfap) + i(vfad))*1e6
let iga_ua = i(vgap)*1e6
let iunit_ua = i(viu)*1e6
print ifloat_ua ifloat_nb_ua iab_ua ifa_ua iga_ua iunit_ua
.endc
.end
