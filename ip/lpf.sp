.subckt lpf vctrl hold0 hold1 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 vdd vss

* INTEGRATING CAPACITOR
* 18 units of 2.0 pF, 36 pF (40.5 pF at ss, 31.9 pF at ff). C1 sits on vctrl and R below it, so
* the trim switches work next to ground with full gate drive, and their junctions load the
* resistor's taps instead of C1.
xc1 vctrl vz sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=18

* ZERO RESISTOR
* Six units of the pump reference's resistor in parallel (5.34 kohm at tt), then five trimmed
* segments of 2.39 % of it times 1, 2, 4, 8 and 16, so R = 5.34 kohm (1 + 0.0239 code) at tt and
* tau2 reaches 0.25 us from 0.248 us at code 0 (ss) to 0.145 us at code 31 (ff). rtrim high puts
* a segment in. The segments are high_po: a short xhigh_po segment has its false root (the body's
* voltage term turning negative) near 5 V, and the operating point of the bench found it. The pump
* reference and the time-constant sensor carry the same segments scaled 3 and 12 times, with
* switches 1/3 and 1/12 as wide.
xr1 vz vt4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xr2 vz vt4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xr3 vz vt4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xr4 vz vt4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xr5 vz vt4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xr6 vz vt4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrt4 vt4 vt3 vss sky130_fd_pr__res_high_po_5p73 l=34.75
xrt3 vt3 vt2 vss sky130_fd_pr__res_high_po_5p73 l=16.73
xrt2 vt2 vt1 vss sky130_fd_pr__res_high_po_5p73 l=7.723
xrt1 vt1 vt0 vss sky130_fd_pr__res_high_po_5p73 l=3.219
xrt0 vt0 vss vss sky130_fd_pr__res_high_po_5p73 l=0.967

* TRIM SWITCHES
xst4 vt4 rtb4 vt3 vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
xst3 vt3 rtb3 vt2 vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
xst2 vt2 rtb2 vt1 vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
xst1 vt1 rtb1 vt0 vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
xst0 vt0 rtb0 vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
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

* SHUNT CAPACITOR
* Everything on vctrl is C1/40 = 0.90 pF: the oscillator 0.39 pF and the idle pump 0.22 pF as
* their benches measure them at tt, this block's hold switches and wires 0.15 pF, and this MIM.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 ; 0.13 pF

* HOLD DECODE
xh0ip h0b hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh0in h0b hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xh1ip h1b hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1in h1b hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sel1 = nor(h0b, hold1), code 01
xs1p1 s1m h0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p2 sel1 hold1 s1m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n1 sel1 h0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1n2 sel1 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1ip sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1in sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sel2 = nor(hold0, h1b), code 10
xs2p1 s2m hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p2 sel2 h1b s2m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n1 sel2 hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2n2 sel2 h1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2ip sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2in sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sel3 = nor(h0b, h1b), code 11
xs3p1 s3m h0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p2 sel3 h1b s3m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n1 sel3 h0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3n2 sel3 h1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3ip sel3b sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3in sel3b sel3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rel = nor(hold0, hold1), code 00
xrlp1 rlm hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrlp2 rel hold1 rlm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrln1 rel hold0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrln2 rel hold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrlip eng rel vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrlin eng rel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* foot and head switch drivers
xftip engb eng vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xftin engb eng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xftop foot engb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xfton foot engb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xhdop head foot vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xhdon head foot vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* HOLD LADDER
* 36 units, taps at 13, 17 and 21 units from the bottom (0.65, 0.85, 1.05 V at 1.8 V). One unit is
* a quarter of a resistor B, so every element is the same resistor: 13 = 3 B + B/4, 4 = B and
* 15 = 3 B + B/2 + B/4. The ladder is 0.9 kohm because its source resistance, about 0.23 kohm at
* a tap, sets half of the hold settling on C1. It draws 2 mA while held. Released, and so in
* power-down, a foot and a head switch open both its ends. With only the foot open the taps rose to
* vdd and the lvt tap selects passed 9 uA into vholdp at ss; now the taps float between off devices
* with reverse gate bias and the block draws 0.25 uA. The head is three times the foot's width, so
* its drop nearly cancels the foot's at the middle tap.
xlb1 lbot lb1 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlb2 lb1 lb2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlb3 lb2 lb3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlb4a lb3 tap065 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlb4b lb3 tap065 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlb4c lb3 tap065 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlb4d lb3 tap065 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlm1 tap065 tap085 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlm2 tap085 tap105 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlt1 tap105 lt1 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlt2 lt1 lt2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlt3 lt2 lt3 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlt4a lt3 lt4 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlt4b lt3 lt4 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlt5a lt4 ltop vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlt5b lt4 ltop vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlt5c lt4 ltop vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlt5d lt4 ltop vss sky130_fd_pr__res_high_po_5p73 l=0.5
xlsn lbot foot vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 ; a few ohm, under 0.3 % of the ladder
xlsp ltop head vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.15 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.1

* HOLD SWITCHES
* The tap selects and the filter switches form one series pair for each polarity, whose middle
* node (vholdn, vholdp) is parked at the far rail while released. The device next to the filter
* then sees a reverse gate bias and leaks only through its junctions. While held, vz is grounded,
* so C1 charges from vctrl without waiting for R C1. The PMOS side carries the 1.05 V level, where
* the NMOS side has little gate drive, so it is four times as wide. The tap selects are lvt,
* because standard-threshold devices took 670 ns to settle the step to 1.05 V at ss and -40 C.
xt1n tap065 sel1 vholdn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xt1p tap065 sel1b vholdp vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xt2n tap085 sel2 vholdn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xt2p tap085 sel2b vholdp vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xt3n tap105 sel3 vholdn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xt3p tap105 sel3b vholdp vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xpkn vholdn eng vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkp vholdp rel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xe1n vholdn eng vctrl vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xe1p vholdp rel vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xzh vz eng vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; shorts R while held

* WIRE LOADS
cw_vctrl vctrl vss 30f
cw_vz vz vss 60f
cw_vt vt4 vss 10f
cw_vholdn vholdn vss 30f
cw_vholdp vholdp vss 40f
cw_foot foot vss 20f
cw_head head vss 20f
.ends lpf
