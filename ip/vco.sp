.subckt vco outp outn vctrl vvar iref band0 band1 band2 band3 en vdd vss

* RATINGS
* The tank is centred at vdd, so every node on it peaks near vdd plus the swing (up to 2.7 V).
* Devices whose gate or drain sits on the tank are 5 V devices (nfet_g5v0d10v5, rated 10.5 V
* Vds and 5 V Vgs in the device table of the kit's xschem library, sky130_fd_pr README). The
* band switches and the varactors are 1.8 V devices whose nodes are biased so that no pair of
* terminals exceeds 1.95 V.

* CROSS-COUPLED PAIR
xpair_p outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=24 ad=36 as=39 pd=74.4 ps=80.6
xpair_n outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=24 ad=36 as=39 pd=74.4 ps=80.6

* TAIL MIRROR
* The tail node stays near vdd minus the pair's Vgs, so a 1.8 V tail is within its ratings.
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.3 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
xref bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiascap vss bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbiasoff bias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOOP REFERENCE
* The bandgap's current (iref, about 38 uA) into a diode of 9.45 um, so the gate sits where the
* former 128 uA reference put a 32 um diode. An lvt switch opens it while en is low. With its
* source at the diode's 0.76 V an nfet_01v8 switch stays barely on at ss, 1.71 V and -40 C.
* While the switch is open a pull-up holds iref at vdd, so the bandgap's output device carries
* nothing and the node is not left to a current source alone, which slowed the operating
* point past the iteration limit at ff.
xenable iref en refgate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefup iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiref refgate refgate vss vss sky130_fd_pr__nfet_01v8 w=9.45 l=1 nf=2 ad=1.37 as=2.74 pd=10.9 ps=21.8
xirefoff refgate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_amp psrc refgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.58 ps=23.2 ; about 64 uA at tt
xsink_det peakset refgate vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=1 nf=2 ad=1.28 as=2.55 pd=10.1 ps=20.2 ; about 35 uA
xsink_rep replica refgate vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=1 nf=2 ad=1.28 as=2.55 pd=10.1 ps=20.2

* AMPLITUDE DETECTOR
* The pair of followers charges peak to the crest of the tank less one Vgs. The replica gives
* the same Vgs at the tank's centre (vdd), and the set resistor subtracts the target swing.
* The set resistor is high_po like the bandgap's, whose current it carries, so its drop holds
* over the resistor corner and temperature.
xdet_p vdd outp peak vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3 as=6 pd=11.2 ps=22.4
xdet_n vdd outn peak vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3 as=6 pd=11.2 ps=22.4
xrep vdd vdd replica vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3 as=6 pd=11.2 ps=22.4
xpeakcap peak vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrset peak peakset vss sky130_fd_pr__res_high_po_0p35 l=17.35 ; its drop sets the swing
xsetcap peakset vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; dominant pole of the amplitude loop, about 4 ns

* AMPLITUDE AMPLIFIER
* A PMOS pair steers up to the reference current into the tail diode while the swing is short of
* the target. Its inputs sit at vdd less a 5 V Vgs, 0.57 V at ss, 1.71 V and -40 C, which leaves an
* NMOS pair no headroom for its sink there, while a PMOS pair's source sits near 1.2 V.
* The pair's current is also the tail's ceiling, which sets the overshoot when the tank starts at
* full current. At 1.5 times the reference the tank overshot to 3.3 V at ff and put 2.17 V across
* an off bank switch, so the ceiling is one reference and the set resistor is longer to hold the
* swing at the slow corners, where the loop then runs near its ceiling.
xamp_src psrc psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; lvt, leaves the sink 0.9 V at ss and -40 C
xamp_tail ampcs psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=2.9 pd=18.58 ps=23.2 ; twice, see above
xamp_srcoff psrc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_set bias peakset ampcs vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=6.96 pd=42.32 ps=48.64 ; wide lvt, so the pair's source stays 0.5 V below vdd
xamp_rep vss replica ampcs vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=6.96 pd=42.32 ps=48.64

* ENABLE
xeninv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VARACTOR PAIR
* Gate side held at vvar and coupled to the tank, n-well side at vctrl, so the capacitance falls
* as vctrl rises. The bias resistors are small so the gate node settles in about 3 ns after a
* vctrl step, ten times faster than the loop. Seen from the tank they are about 4 kohm, far
* above the tank's own loss.
xcouple_p outp gatep sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcouple_n outn gaten sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xvbias_p vvar gatep vss sky130_fd_pr__res_high_po_0p35 l=2.7
xvbias_n vvar gaten vss sky130_fd_pr__res_high_po_0p35 l=2.7
xvar_p gatep vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=112
xvar_n gaten vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=112

* N-WELL JUNCTIONS
* The kit's varactor model has no well junction. Each side is one well holding 112 fingers in
* 8 rows of 14 (finger pitch 0.62 um, row pitch 1.6 um, 0.18 um enclosure): 9.5 um by 13.2 um,
* 125 um2 and 45.4 um of edge. The diode model is the kit's
* sky130_fd_pr__model__parasitic__diode_ps2nw (libs.tech/ngspice/parasitics), at its typical
* junction multipliers, because the combined library does not carry it.
dwell_p vss vctrl ps2nw area=125 pj=45.4
dwell_n vss vctrl ps2nw area=125 pj=45.4
.model ps2nw d level=3 cj=9.0e-17 mj=0.4509 pb=0.5348 cjsw=5.761e-16 mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165 js=4.21e-18 jsw=4.94e-18 n=1.0791 rs=900
+ bv=16.848 ibv=0.00106 eg=1.17 xti=5.2 tref=30 tlevc=1

* FIXED TANK CAPACITANCE
* 5 V gates in inversion. Their capacitance moves about 5 % against the MIM bank over the
* corners, so the bands keep their place. Short gates keep the channel Q above 50. 64 fingers
* rather than 60 lower every band by about 1.2 %, so the lowest band reaches 4.70 GHz with slow
* devices and low passives at 125 C, and the step near 4.8 GHz stays under 45 MHz with fast
* devices and high passives.
xfixed_p vss outp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.6 nf=64 ad=96 as=96 pd=358.4 ps=358.4
xfixed_n vss outn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.6 nf=64 ad=96 as=96 pd=358.4 ps=358.4

* OFF-STATE BIAS
* Half the supply for the switch nodes of an off bit, so the swing coupled onto them stays
* within the switch's ratings and never forward-biases its junctions.
* While en is low the divider is open and draws nothing: vmid is held at vdd and vmidb at
* ground, each on part of the capacitance. When en rises the switch joins the halves, so vmid
* lands near half the supply within a few ns by charge sharing, well before the tank's swing
* builds up, and the divider then holds it (a 35 ns time constant alone would leave the off
* bits' nodes near vdd while the tank starts). The off bits' nodes and their switches' junctions
* (about 1.4 pF at vdd) also discharge into vmid, so vmidb carries 2.5 pF and vmid 1 pF. With
* 1.9 and 1.6 pF vmid landed at 0.61 of the supply, and at ff and 125 C an off switch saw 1.97 V
* from node to gate as the tank started.
xmid_top vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=24.76
xmid_bot vmidb vss vss sky130_fd_pr__res_high_po_0p35 l=24.76
xmid_sw vmid en vmidb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmid_set vmid en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid_clr vmidb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid_cap vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
xmid_capb vmidb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 2.5 pF

* BAND BANK
* Binary MIM units of 3.4 um, about 24 fF each. The bias resistors scale with the bit, so every
* switch node settles in about 1.5 ns. They are high_po, whose capacitance to the substrate
* (0.9 fF at each end of bit 0's) loads an off bit's nodes and lowers the bands by up to 3 MHz.
* With a 3.4 um unit in bit 0 too, its step came out 0.85 of the carry into bit 1 at every corner,
* and the carry into bit 3 read 45.7 MHz at ss, 1.71 V and -40 C, so bit 0 is 3.55 um.
*
* An off bit holds its switch nodes at vmid, an on bit at ground with the gate at vdd. At turn-off
* the nodes must leave ground before the switch opens, or the coupled swing drives them below
* ground. The gate driver therefore pulls down through a resistor (a fall of a few ns) and pulls
* up at once, and the node drivers are lvt so that they reach vmid from a 0.9 V gate drive. Their
* wells are at vdd so a kicked node never forward-biases them. At ss and -40 C that well leaves the
* PMOS driver nearly off, so an lvt NMOS beside it also passes vmid. A 25.6 kohm input resistor slows the
* bit's edge, because a fast edge coupled through the inverters lifts their outputs about 70 mV
* above vdd, past the 1.95 V rating at 1.89 V.
*
* While a bit's nodes rise to vmid its switch still conducts, and the channel lifts the gate above
* vdd until the pull-down takes it. With 16 kohm on bit 3 its gate reached 1.955 V at ff, so the
* pull-downs are 0.7 times that (11.2 to 90 kohm), which holds it near 1.93 V. The faster fall and
* the charge of the whole bank turning off at once (band 15 to 0) pulled vmid from 0.95 to 0.5 V
* and the nodes 0.23 V below ground with 1.8 pF on vmid, so vmid and vmidb carry 3.5 pF together.

xband0_cp outp sw0p sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 m=1 ; 9 % over the unit
xband0_rin band0 band0i vss sky130_fd_pr__res_high_po_0p35 l=24.76
xband0_cn outn sw0n sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 m=1
xband0_sw sw0p gate0 sw0n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=22.9
xband0_rp sw0p band0b vss sky130_fd_pr__res_high_po_0p35 l=50.71
xband0_rn sw0n band0b vss sky130_fd_pr__res_high_po_0p35 l=50.71
xband0_ip band0b band0i vmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=7.16
xband0_in band0b band0i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband0_im band0b band0n vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband0_np band0n band0i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband0_nn band0n band0i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband0_gp gate0 band0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband0_gn gate0 band0n slow0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xband0_rg slow0 vss vss sky130_fd_pr__res_high_po_0p35 l=89.63

xband1_cp outp sw1p sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=2
xband1_rin band1 band1i vss sky130_fd_pr__res_high_po_0p35 l=24.76
xband1_cn outn sw1n sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=2
xband1_sw sw1p gate1 sw1n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=41.22
xband1_rp sw1p band1b vss sky130_fd_pr__res_high_po_0p35 l=24.76
xband1_rn sw1n band1b vss sky130_fd_pr__res_high_po_0p35 l=24.76
xband1_ip band1b band1i vmid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=13.2
xband1_in band1b band1i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband1_im band1b band1n vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xband1_np band1n band1i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband1_nn band1n band1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband1_gp gate1 band1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband1_gn gate1 band1n slow1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xband1_rg slow1 vss vss sky130_fd_pr__res_high_po_0p35 l=44.41

xband2_cp outp sw2p sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=4
xband2_rin band2 band2i vss sky130_fd_pr__res_high_po_0p35 l=24.76
xband2_cn outn sw2n sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=4
xband2_sw sw2p gate2 sw2n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=73.28 ps=77.86
xband2_rp sw2p band2b vss sky130_fd_pr__res_high_po_0p35 l=11.79
xband2_rn sw2n band2b vss sky130_fd_pr__res_high_po_0p35 l=11.79
xband2_ip band2b band2i vmid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.6 ps=25.2
xband2_in band2b band2i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xband2_im band2b band2n vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xband2_np band2n band2i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband2_nn band2n band2i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband2_gp gate2 band2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband2_gn gate2 band2n slow2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xband2_rg slow2 vss vss sky130_fd_pr__res_high_po_0p35 l=21.8

xband3_cp outp sw3p sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=8
xband3_rin band3 band3i vss sky130_fd_pr__res_high_po_0p35 l=24.76
xband3_cn outn sw3n sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=8
xband3_sw sw3p gate3 sw3n vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=37.12 as=37.12 pd=146.56 ps=151.14
xband3_rp sw3p band3b vss sky130_fd_pr__res_high_po_0p35 l=5.34
xband3_rn sw3n band3b vss sky130_fd_pr__res_high_po_0p35 l=5.34
xband3_ip band3b band3i vmid vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=2 ad=6.96 as=13.9 pd=48.6 ps=49.2
xband3_in band3b band3i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xband3_im band3b band3n vmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xband3_np band3n band3i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband3_nn band3n band3i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband3_gp gate3 band3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xband3_gn gate3 band3n slow3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xband3_rg slow3 vss vss sky130_fd_pr__res_high_po_0p35 l=10.31

* OPERATING POINT
* A starting value for the amplifier's source, so the operating point with en low converges
* without gmin stepping at ff and -40 C, where the stepping drives the varactors out of their
* model's range.
.nodeset v(psrc)=1.2

* WIRE LOADS
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_tail tail vss 10f
cw_bias bias vss 5f
cw_peak peak vss 5f
cw_refgate refgate vss 5f
cw_gatep gatep vss 5f
cw_gaten gaten vss 5f
cw_vctrl vctrl vss 10f
cw_vmid vmid vss 10f
cw_vmidb vmidb vss 5f
.ends vco
