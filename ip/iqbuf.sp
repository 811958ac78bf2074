* INPUT PAIR
* DC-coupled, so the outputs follow the differential crossing of the CML pair from its first cycle
* and no coupling capacitor carries a start-up state. The tail is a ratio of the bias diode, whose
* current is set by a resistor, so the swing follows the load-to-bias resistor ratio.
.subckt iqbuf_pair inp inn outp outn nbias vdd vss
xrp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=6.8  ; 1.9 k, outputs down to about 0.63 V
xrn vdd outn vss sky130_fd_pr__res_high_po_1p41 l=6.8
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; steered fully by 0.3 V
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20  ; 20:1 of the bias diode
cw_tail tail vss 2f
.ends iqbuf_pair

* CMOS CONVERTER
* A latch of two input NMOS and cross-coupled PMOS loads pulls x and y to the rails from the
* pair's 1 V swing, so no output level rests on a PMOS-to-mirror ratio. Each latch node falls
* within about 10 ps of the crossing but rises only once the other side has fallen, 60 to 70 ps
* later at ss and -40 C. out therefore interpolates two inverters, one from x through two stages and
* one from y, whose early and late edges swap between rise and fall, and so keeps the duty near 50 %.
* out rises while inp falls below inn.
.subckt iqbuf_conv inp inn out en enb vdd vss wn=3 wp=1.5 wa=0.42 wf=1.5
xna x inp foota vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}  ; twice xpa, to win at 1 V of gate drive
xnb y inn footb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa x y vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y x vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xqa x inp vdd vdd sky130_fd_pr__pfet_01v8 w={wa} l=0.15 nf=1 ad={wa*0.29} as={wa*0.29} pd={2*wa+0.58} ps={2*wa+0.58}  ; starts the rise from the input's low level
xqb y inn vdd vdd sky130_fd_pr__pfet_01v8 w={wa} l=0.15 nf=1 ad={wa*0.29} as={wa*0.29} pd={2*wa+0.58} ps={2*wa+0.58}
xnfa foota en vss vss sky130_fd_pr__nfet_01v8 w={wf} l=0.15 nf=1 ad={wf*0.29} as={wf*0.29} pd={2*wf+0.58} ps={2*wf+0.58}  ; half of wn; a shared 0.6 um foot slowed the falls to 67 % duty
xnfb footb en vss vss sky130_fd_pr__nfet_01v8 w={wf} l=0.15 nf=1 ad={wf*0.29} as={wf*0.29} pd={2*wf+0.58} ps={2*wf+0.58}  ; a foot each, so x and y are apart when off and both inputs sit at vdd
xpoffx x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoffy y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; y low and x high when off, so the interpolator does not fight

* INTERPOLATOR
xpx1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpx2 out xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2.7:1 sets the fight level near the driver's trip; 2:1 gave 54 % at ss and -40 C
xnx2 out xb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpy out y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny out y vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
cw_x x vss 1f
cw_y y vss 1f
cw_xb xb vss 0.5f
cw_foota foota vss 1f
cw_footb footb vss 1f
.ends iqbuf_conv

* OUTPUT DRIVER
.subckt iqbuf_drive in out vdd vss
xp2 b in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
.ends iqbuf_drive

* DIVIDER CLOCK DRIVER
.subckt iqbuf_divdrive in out vdd vss
xp2 b in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 b in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends iqbuf_divdrive

* TSPC INPUT STAND-IN
* Gate load of the tspc16 clock input, for the output of the dummy converter.
.subckt iqbuf_gateload in vdd vss
xp in vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn in vss vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=8.16 ps=8.16
.ends iqbuf_gateload

.subckt iqbuf ip in qp qn clk_i_p clk_i_n clk_q_p clk_q_n div_clk en vdd vss

* BIAS
* enb high opens the reference and grounds nbias, so no current flows and every output is low.
xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xbsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb rtop nbias vss sky130_fd_pr__res_high_po_1p41 l=101.6  ; 23 k, about 40 uA at tt, the loads' type so the swing holds over the corners
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnboff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb nbias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* INPUT PAIRS
xpi ip in di_p di_n nbias vdd vss iqbuf_pair
xpq qp qn dq_p dq_n nbias vdd vss iqbuf_pair

* OUTPUT CONVERTERS
xcip di_p di_n fip en enb vdd vss iqbuf_conv
xcin di_n di_p fin en enb vdd vss iqbuf_conv
xcqp dq_p dq_n fqp en enb vdd vss iqbuf_conv
xcqn dq_n dq_p fqn en enb vdd vss iqbuf_conv
xdip fip clk_i_p vdd vss iqbuf_drive
xdin fin clk_i_n vdd vss iqbuf_drive
xdqp fqp clk_q_p vdd vss iqbuf_drive
xdqn fqn clk_q_n vdd vss iqbuf_drive

* DIVIDER CONVERTER AND DUMMY
* The dummy on Q gives both pairs three converters, so I and Q see the same load.
xcdiv di_p di_n gdiv en enb vdd vss iqbuf_conv
xcdum dq_p dq_n gdum en enb vdd vss iqbuf_conv
xhdiv gdiv div_clk vdd vss iqbuf_divdrive
xhdum gdum dummy vdd vss iqbuf_divdrive
xldum dummy vdd vss iqbuf_gateload
cw_dummy dummy vss 10f

* WIRE LOADS
cw_ip ip vss 4f
cw_in in vss 4f
cw_qp qp vss 4f
cw_qn qn vss 4f
cw_di_p di_p vss 4f
cw_di_n di_n vss 4f
cw_dq_p dq_p vss 4f
cw_dq_n dq_n vss 4f
cw_nbias nbias vss 5f
cw_enb enb vss 10f
cw_clk_i_p clk_i_p vss 3f
cw_clk_i_n clk_i_n vss 3f
cw_clk_q_p clk_q_p vss 3f
cw_clk_q_n clk_q_n vss 3f
cw_div_clk div_clk vss 3f
.ends iqbuf
