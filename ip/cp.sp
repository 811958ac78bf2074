.subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 rtrim2 rtrim3 rtrim4 ibias vctrl vdd vss

* PMOS REFERENCE
* Low-voltage cascode. Iref R between vbp and the cascode line (ibias) sets the source Vds near
* 0.2 V. The replica cascode runs at the current density of the shared cascode at code 14, so
* the DAC node sits at vpr at the preset code, a little higher above it and lower below it.
* Every cascode on ibias is lvt at L = 0.35 um, the shortest the kit models, at a low overdrive.
* high_po, because the xhigh_po model has a false root far outside the supply in this loop.
* The time-constant trim moves Iref by up to 1.74 times, so each self-bias resistor carries the
* filter's three upper trim segments in proportion, and Iref R across the sources holds to within
* three trim steps (7 %).
xpref vpr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcref vbp ibias vpr vdd sky130_fd_pr__pfet_01v8_lvt w=7.42 l=0.35 nf=1 ad=2.152 as=2.152 pd=15.42 ps=15.42 ; shared cascode density at code 14
xrsp vbp rspt4 vss sky130_fd_pr__res_high_po_0p35 l=12 ; the lvt cascodes need less Vsg than the regular ones did
xrsps4 rspt4 rspt3 vss sky130_fd_pr__res_high_po_1p41 l=20.219
xrspn4 rspt4 rtb4 rspt3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrspp4 rspt4 rtrim4 rspt3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrsps3 rspt3 rspt2 vss sky130_fd_pr__res_high_po_1p41 l=9.506
xrspn3 rspt3 rtb3 rspt2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrspp3 rspt3 rtrim3 rspt2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrsps2 rspt2 ibias vss sky130_fd_pr__res_high_po_1p41 l=4.15
xrspn2 rspt2 rtb2 ibias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrspp2 rspt2 rtrim2 ibias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* NMOS REFERENCE
xpcopy vpc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpccopy vcn ibias vpc vdd sky130_fd_pr__pfet_01v8_lvt w=7.42 l=0.35 nf=1 ad=2.152 as=2.152 pd=15.42 ps=15.42
xrsn vcn rsnt4 vss sky130_fd_pr__res_high_po_0p35 l=22
xrsns4 rsnt4 rsnt3 vss sky130_fd_pr__res_high_po_1p41 l=36.74
xrsnn4 rsnt4 rtb4 rsnt3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsnp4 rsnt4 rtrim4 rsnt3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrsns3 rsnt3 rsnt2 vss sky130_fd_pr__res_high_po_1p41 l=17.766
xrsnn3 rsnt3 rtb3 rsnt2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsnp3 rsnt3 rtrim3 rsnt2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrsns2 rsnt2 vbn vss sky130_fd_pr__res_high_po_1p41 l=8.28
xrsnn2 rsnt2 rtb2 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsnp2 rsnt2 rtrim2 vbn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xncref vbn vcn vnr vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 ; shared cascode density at code 14
xnref vnr vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UP DAC
* One unit Iu is nine source fingers against eight in the reference. Every source conducts at
* every code: a bit steers its current to the DAC node or to the dump node, which a cascode like
* the shared one holds near the DAC node's voltage. So a code write moves no source between
* saturation and triode, and the gate lines keep their charge.
xpsfix vpsfix vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=81 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpwfix pdac vss vpsfix vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always on, matches the bit switches
xps0 vps0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=9 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw0 pdac icpb0 vps0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx0 pdump icp0 vps0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps1 vps1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw1 pdac icpb1 vps1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx1 pdump icp1 vps1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps2 vps2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=36 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw2 pdac icpb2 vps2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=36 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx2 pdump icp2 vps2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=36 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps3 vps3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=72 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw3 pdac icpb3 vps3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=72 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx3 pdump icp3 vps3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=72 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps4 vps4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=144 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw4 pdac icpb4 vps4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=144 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx4 pdump icp4 vps4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=144 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DOWN DAC
xnsfix vnsfix vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=81 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwfix ndac vdd vnsfix vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, matches the bit switches
xns0 vns0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnw0 ndac icp0 vns0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx0 ndump icpb0 vns0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 vns1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnw1 ndac icp1 vns1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx1 ndump icpb1 vns1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns2 vns2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=36 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnw2 ndac icp2 vns2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=36 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx2 ndump icpb2 vns2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=36 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns3 vns3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=72 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnw3 ndac icp3 vns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=72 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx3 ndump icpb3 vns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=72 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns4 vns4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=144 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnw4 ndac icp4 vns4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=144 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx4 ndump icpb4 vns4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=144 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CODE INVERTERS
xti2p rtb2 rtrim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti2n rtb2 rtrim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xti3p rtb3 rtrim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti3n rtb3 rtrim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xti4p rtb4 rtrim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti4n rtb4 rtrim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p icpb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n icpb0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p icpb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n icpb1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p icpb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n icpb2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p icpb3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n icpb3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p icpb4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n icpb4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SHARED CASCODES
* The DAC node holds several pF of source charge and stays put during a pulse, so only the PMOS
* cascode's own drain resistance holds the current while vctrl swings. It is lvt at a low
* overdrive to stay saturated high on vctrl, and no wider, because nup follows vctrl through the
* on switch and its charge goes to the dummy side when the pulse ends.
xpcas nup ibias pdac vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=48 ad=27.84 as=29.0 pd=205.92 ps=214.5 ; 128 um gains more but loses 10 % of the up current at code 31
xncas ndn vcn ndac vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* DUMP CASCODES
* The bits that are off return their current through the dummy node, whose buffer takes the
* difference of the two dumps.
xpdump vdum ibias pdump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 m=48 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the shared cascode's 192 um
xndump vdum vcn ndump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING DRIVERS
* gupv = nand(up, en), gupd = nor(upb, enb), gdnv = nor(dnb, enb), gdnd = nand(dn, en), each
* through two inverters. The last PMOS-pair drivers pull down harder than up, and the last
* NMOS-pair drivers pull up harder than down, so a switch always closes before its partner
* opens and nup and ndn never lose their path.
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xgpv1 upv0 up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpv2 upv0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpv3 upv0 up upvm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpv4 upvm en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpv5 upv1 upv0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpv6 upv1 upv0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpv7 gupv upv1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgpv8 gupv upv1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

xgpd1 upd0m upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpd2 upd0 enb upd0m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpd3 upd0 upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpd4 upd0 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpd5 upd1 upd0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpd6 upd1 upd0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpd7 gupd upd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgpd8 gupd upd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

xgnv1 dnv0m dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgnv2 dnv0 enb dnv0m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgnv3 dnv0 dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnv4 dnv0 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnv5 dnv1 dnv0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgnv6 dnv1 dnv0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnv7 gdnv dnv1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgnv8 gdnv dnv1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

xgnd1 dnd0 dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd2 dnd0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd3 dnd0 dn dnd0m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd4 dnd0m en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd5 dnd1 dnd0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgnd6 dnd1 dnd0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd7 gdnd dnd1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgnd8 gdnd dnd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING PAIRS
xsuv vctrl gupv nup vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=18.85 as=17.4 pd=137.54 ps=126.96
xsud vdum gupd nup vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=18.85 as=17.4 pd=137.54 ps=126.96
xsdv vctrl gdnv ndn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=4.64 as=3.48 pd=34.32 ps=25.74
xsdd vdum gdnd ndn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=4.64 as=3.48 pd=34.32 ps=25.74

* CHARGE COMPENSATION
* Shorted devices driven in antiphase take back the channel and overlap charge of the switches;
* one on each output keeps the four driver loads equal. Their widths set the coincident-edge
* charge and were chosen for the smallest offset over the window at the three corners.
xcuv vctrl gupd vctrl vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcud vdum gupv vdum vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcdv vctrl gdnd vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcdd vdum gdnv vdum vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DUMMY BUFFER BIAS
* The buffer keeps long-channel cascodes for its gain, so it gets bias lines of its own at
* their current density rather than the shared cascode lines.
xbrn vcpbd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrq1 vprb vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbrq2 vbpb vcpb vprb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbrr1 vbpb rb1t4 vss sky130_fd_pr__res_high_po_0p35 l=10.2
xrb1s4 rb1t4 rb1t3 vss sky130_fd_pr__res_high_po_1p41 l=17.244
xrb1n4 rb1t4 rtb4 rb1t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb1p4 rb1t4 rtrim4 rb1t3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrb1s3 rb1t3 rb1t2 vss sky130_fd_pr__res_high_po_1p41 l=8.019
xrb1n3 rb1t3 rtb3 rb1t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb1p3 rb1t3 rtrim3 rb1t2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrb1s2 rb1t2 vcpb vss sky130_fd_pr__res_high_po_1p41 l=3.406
xrb1n2 rb1t2 rtb2 vcpb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb1p2 rb1t2 rtrim2 vcpb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbrc vcpb vcn vcpbd vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xbrp vpcb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbrpc vcnb ibias vpcb vdd sky130_fd_pr__pfet_01v8_lvt w=7.42 l=0.35 nf=1 ad=2.152 as=2.152 pd=15.42 ps=15.42
xbrr2 vcnb rb2t4 vss sky130_fd_pr__res_high_po_0p35 l=10.2
xrb2s4 rb2t4 rb2t3 vss sky130_fd_pr__res_high_po_1p41 l=17.244
xrb2n4 rb2t4 rtb4 rb2t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb2p4 rb2t4 rtrim4 rb2t3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrb2s3 rb2t3 rb2t2 vss sky130_fd_pr__res_high_po_1p41 l=8.019
xrb2n3 rb2t3 rtb3 rb2t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb2p3 rb2t3 rtrim3 rb2t2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrb2s2 rb2t2 vbnb vss sky130_fd_pr__res_high_po_1p41 l=3.406
xrb2n2 rb2t2 rtb2 vbnb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb2p2 rb2t2 rtrim2 vbnb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbrq3 vbnb vcnb vnrb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrq4 vnrb vbnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUMMY BUFFER
* Two stages from vctrl to vdum. The first is a folded cascode with NMOS and PMOS input pairs, so
* one pair covers each end of the 0.40 to 1.30 V window. The second is an NMOS common source with
* a PMOS source load, so vdum takes the up and down mismatch current at a low output impedance.
* The second stage inverts, so the first stage's inputs are swapped against a plain follower.
xbnt vbnt vbnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn1 vba1 vdum vbnt vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbn2 vba2 vctrl vbnt vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbpt vbpt vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbp1 vbc1 vdum vbpt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbp2 vbc2 vctrl vbpt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xbps1 vba1 vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=24 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbps2 vba2 vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=24 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbpc1 vbm vcpb vba1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=24 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbpc2 vbo vcpb vba2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=24 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbnc1 vbm vcnb vbc1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnc2 vbo vcnb vbc2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbns1 vbc1 vbm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbns2 vbc2 vbm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbout vdum vbo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=64 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; density of xbns, so vbo sits at vbm
xbsrc vdum vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 m=64 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbcc vbo vdum sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF Miller, for the 4 pF output load
xcdum vdum vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 ; 4 pF, the output source gives only 0.2 mA

* WIRE LOADS
cw_vctrl vctrl vss 20f
cw_vdum vdum vss 30f
cw_nup nup vss 10f
cw_ndn ndn vss 10f
cw_pdac pdac vss 60f
cw_ndac ndac vss 60f
cw_pdump pdump vss 60f
cw_ndump ndump vss 60f
cw_vbp vbp vss 60f
cw_ibias ibias vss 60f
cw_vbn vbn vss 60f
cw_vcn vcn vss 60f
.ends cp
