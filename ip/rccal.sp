.subckt rccal pd start rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 trip vdd vss

* CONTROL
* en = start and not pd. While en is low the sensing capacitor is shorted and the resistor is open.
xpip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xena enb start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenb enb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenc enb start enm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xend enm pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenip en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenin en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSING CAPACITOR
* Six units of C1's MIM (12 pF) from vdd to vs. Reset holds vs at vdd, so the capacitor starts
* empty, and a timing charges it through the replica until vs falls to vdd/3.
xcs vdd vs sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=6
xrst vs en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REPLICA RESISTOR
* Twelve times the filter's R: two units of its xhigh_po in series (twelve times six in parallel)
* and its five trimmed segments twelve times over in high_po_1p41, with switches 1/12 as wide.
* With 12 pF, R C is 4.00 times the filter's R C1 at tt, and the trip at a third of vdd comes
* ln 3 R C after start, about 83 logic cycles at the 0.25 us target.
xrr1 vs rr1 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrr2 rr1 rq4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrq4 rq4 rq3 vss sky130_fd_pr__res_high_po_1p41 l=105.13
xrq3 rq3 rq2 vss sky130_fd_pr__res_high_po_1p41 l=51.96
xrq2 rq2 rq1 vss sky130_fd_pr__res_high_po_1p41 l=25.378
xrq1 rq1 rq0 vss sky130_fd_pr__res_high_po_1p41 l=12.086
xrq0 rq0 rfoot vss sky130_fd_pr__res_high_po_1p41 l=5.439
xsq4 rq4 rtb4 rq3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xsq3 rq3 rtb3 rq2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xsq2 rq2 rtb2 rq1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xsq1 rq1 rtb1 rq0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xsq0 rq0 rtb0 rfoot vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xsen rfoot en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xti0p rtb0 rtrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xti0n rtb0 rtrim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti1p rtb1 rtrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xti1n rtb1 rtrim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti2p rtb2 rtrim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xti2n rtb2 rtrim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti3p rtb3 rtrim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xti3n rtb3 rtrim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti4p rtb4 rtrim4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xti4n rtb4 rtrim4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLD
* A third of vdd from three equal units, so the trip comes when the capacitor holds two thirds of
* vdd: vdd (1 - exp(-t/RC)) = 2 vdd/3 at t = RC ln 3, whatever vdd is.
xdv1 vdd dv1 vss sky130_fd_pr__res_high_po_0p35 l=50
xdv2 dv1 thr vss sky130_fd_pr__res_high_po_0p35 l=50
xdv3 thr dvb vss sky130_fd_pr__res_high_po_0p35 l=50
xdvsw dvb pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 % of a unit
xcthr thr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF

* COMPARATOR BIAS
* About 20 uA from vdd less a PMOS diode across 28 kohm. The comparator's delay is the time its
* first stage takes to swing d2 at the input's slow ramp (0.55 mV/ns), so it is set by the current
* and the capacitance on d2; at 2.5 uA it lagged by 4 %.
xbd cb cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb cb cbf vss sky130_fd_pr__res_xhigh_po_0p35 l=3.6
xbsw cbf pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboff cb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR
* lvt PMOS pair for the low common mode, which leaves the tail in saturation, NMOS mirror, then an
* NMOS common source at the mirror's density against half the tail current, so the stages balance
* at the threshold. The mirror is short and wide enough that the pair stays saturated at ff and
* 125 C, and the gate on d2 small, which sets the trip's lag.
xct ct cb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp1 d1 vs ct vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcp2 d2 thr ct vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcm1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2n o2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p o2 cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2off o2 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* trip = nor(not o2, pd)
xo1p o2b o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n o2b o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2a trm o2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2b trip pd trm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2c trip o2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2d trip pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_vs vs vss 30f
cw_thr thr vss 20f
cw_rq4 rq4 vss 5f
cw_o2 o2 vss 5f
cw_trip trip vss 10f
.ends rccal
