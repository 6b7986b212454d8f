* floating_sources ifloat: the floating source's current at VDD/2
Xdut 0 na nb nc nd vpab vnab vpf vnf floating_sources
Vdd vdd 0 {vdd}

* make VPF and VNF as the bias cell's stacks do (MFP1/MFP2/MFPS, MFN1/MFN2/MFNS)
* Ideal 4 uA (two 2 uA units) stand in for MFPS and MFNS.
XMFP1 sf sf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
XMFP2 vpf vpf sf sf sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Ipf vpf 0 4u
Inf vdd vnf 4u
XMFN2 vnf vnf tf 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMFN1 tf tf 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967

* make VPAB and VNAB as the class-AB stacks do (MSP1/MSP2/MSPS, MSN1/MSN2/MSNS), 3.5 uA each
XMSP1 sp sp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0518 nrs=0.0518
XMSP2 vpab vpab sp sp sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181
Ipab vpab 0 3.5u
Inab vdd vnab 3.5u
XMSN2 vnab vnab sn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181
XMSN1 sn sn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.2 W=3.84 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 nrd=0.0755 nrs=0.0755

* make the cascode gates as the bias cell does (MC2 and MC1 on 1 uA)
XMC2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.207 nrs=0.207
Icp vcp 0 1u
Icn vdd vcn 1u
XMC1 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* hold NA and NB with the summing stage's left branch (MP5/MP7 and MN9/MN11)
* The NMOS pair's half and the trim DAC take 9.8 uA from FA, and the PMOS pair's half gives
* 5.6 uA into GA, as in the amplifier at tt, VDD/2; the mirrors carry the floating source on top.
XMP5 fa na_s vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036
XMP7 na_s vcp fa vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036
Ifa fa 0 9.8u
Iga vdd ga 5.6u
XMN11 nb_s vcn ga 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XMN9 ga nb_s 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242

* read the floating source's current at NA and NB
Vna na_s na 0
Vnb nb nb_s 0

* hold NC and ND with two fingers of each output device as diodes
* Two fingers carry the class-AB branch (7 to 8 uA) at about the current density of the output
* devices' 20 fingers at their quiescent current (73 uA at tt).
XMPO nc_s nc_s vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=11.2 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56 nrd=0.0259 nrs=0.0259
XMNO nd_s nd_s 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.2 W=7.68 nf=2 ad=1.114 as=2.227 pd=8.26 ps=16.52 nrd=0.0378 nrs=0.0378
Vnc nc_s nc 0
Vnd nd nd_s 0

.control
* report the stand-ins' nodes
op
print v(na) v(nb) v(nc) v(nd) v(vpf) v(vnf) v(vpab) v(vnab)

* report the branch currents
let ifloat_ua = i(vna)*1e6
let ifloat_nb_ua = i(vnb)*1e6
let iab_ua = i(vnc)*1e6
print ifloat_ua ifloat_nb_ua iab_ua
.endc
.end
