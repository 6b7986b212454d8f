* summing_stage rout: output resistance at NC and ND together, output at VDD/2
Xdut vdd 0 vcp vcn fa fb ga gb na nb nc nd summing_stage
Vdd vdd 0 {vdd}

* bias the cascode gates
* Diodes of the bias cell's sizes (MC2 pfet lvt W/L 1.4/3, MC1 nfet lvt W/L 0.5/8) each take the
* 1 uA that the bias cell gives them; this configuration does not list the bias cell.
Icp vcp 0 1u
XMCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.207 nrs=0.207
Icn vdd vcn 1u
XMCN vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* feed the folding nodes as the whole amplifier does at tt
* FA and FB each lose an NMOS pair half and the trim DAC's mid-scale share; GA and GB each get a PMOS pair half.
Ifa fa 0 9.8u
Ifb fb 0 9.8u
Iga vdd ga 5.6u
Igb vdd gb 5.6u

* carry the left branch through the floating source
Ifloat na nb 8.2u

* hold NC and ND where the output devices put them with OUT at VDD/2
* One finger of MPO and one of MNO at the class-AB stacks' 3.5 uA (MSP1 and MSN1 of the bias cell)
* give the gate voltages; the class-AB branch is an ideal pair of sources that move both with the test source.
Isp sp 0 3.5u
XMSP1 sp sp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.052 nrs=0.052
Isn vdd sn 3.5u
XMSN1 sn sn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.2 W=3.84 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 nrd=0.076 nrs=0.076
Vtest test 0 dc 0 ac 1
Enc nc test sp 0 1
End nd test sn 0 1

* start the operating point near the working one
* Around the ideal floating source NA and NB see only device outputs and gates, and Newton can
* otherwise settle far outside the rails (the extracted netlist does at ss_cold and ff_hot).
.nodeset v(na)={vdd-0.6} v(nb)=0.6 v(fa)={vdd-0.2} v(fb)={vdd-0.2} v(ga)=0.25 v(gb)=0.25

.control
* report the operating point
op
let i_mp8_ua = i(enc)*1e6
let i_mn12_ua = -i(end)*1e6
print v(fa) v(fb) v(ga) v(gb) v(na) v(nb) v(nc) v(nd) v(vcp) v(vcn) i_mp8_ua i_mn12_ua

* take the resistance from 1 V on both nodes at 10 Hz
ac lin 1 10 10
let rout_mohm = 1/real(-i(vtest))/1e6
print rout_mohm
.endc
.end
