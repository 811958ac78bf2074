.subckt iqdiv inp inn ref_byp bypass ip in qp qn trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 en vdd vss

* CONTROL INVERTERS
xinv_enb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_enb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinv_bypb_p bypb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_bypb_n bypb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinv_tdb0_p tdb0 trimd0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tdb0_n tdb0 trimd0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinv_tdb1_p tdb1 trimd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tdb1_n tdb1 trimd1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinv_tdb2_p tdb2 trimd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tdb2_n tdb2 trimd2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinv_tqb0_p tqb0 trimq0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tqb0_n tqb0 trimq0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinv_tqb1_p tqb1 trimq1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tqb1_n tqb1 trimq1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinv_tqb2_p tqb2 trimq2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tqb2_n tqb2 trimq2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88

* REFERENCE
* Multi-finger devices are single fingers with m= and an equal mult=. ngspice picks the kit's model
* bin from the total width when nf > 1, and the kit scales mismatch by mult, not by m.
* The reference resistor is of the loads' type, so the output swing does not follow the resistor corner.
* vck = vgs + I*R2 biases the tank clock pair and leaves the tails about 0.25 V of drain.
xrefsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xr1 rtop vck vss sky130_fd_pr__res_high_po_0p69 l=8
xr2 vck ntail vss sky130_fd_pr__res_high_po_0p69 l=8.5
xref ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  ; 4 units, 100 uA at tt
xoff ntail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec vck vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* TANK CLOCK BIAS
* The tank clock pair is AC-coupled, because with the tank at vdd there is no room under the latch pairs.
* In bypass its gates go to ground, or the half-on pair would let the ring run free.
xbsw vckq bypass vck vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xrtp vckq vbp vss sky130_fd_pr__res_high_po_0p35 l=1.25  ; 2.2 k, quadrature trim step
xrtn vckq vbn vss sky130_fd_pr__res_high_po_0p35 l=1.25
xdecp vbp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdecn vbn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbofp vbp bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbofn vbn bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrbp gp vbp vss sky130_fd_pr__res_high_po_0p35 l=39.58  ; 40 k, corner 26 MHz
xrbn gn vbn vss sky130_fd_pr__res_high_po_0p35 l=39.58
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8  ; 128 fF, 0.8 of the tank swing reaches the gates
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* BYPASS CLOCK
* An inverter and a pass gate of equal delay split ref_byp. The NOR gates hold both phases low unless bypass.
xsplit_p refa ref_byp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsplit_n refa ref_byp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpass_n ref_byp vdd refb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpass_p ref_byp vss refb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorp_p1 refp_m refa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xnorp_p2 refp bypb refp_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xnorp_n1 refp refa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorp_n2 refp bypb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn_p1 refn_m refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xnorn_p2 refn bypb refn_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xnorn_n1 refn refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn_n2 refn bypb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH A (I), TRANSPARENT WHILE inp IS HIGH
xrlap vdd ip vss sky130_fd_pr__res_high_po_2p85 l=3.6  ; 545 ohm, 0.6 V differential peak at tt
xrlan vdd in vss sky130_fd_pr__res_high_po_2p85 l=3.6
xtrap in qn sat vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8  ; lvt for headroom under 1.71 V
xtran ip qp sat vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xhdap in ip sah vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6  ; regenerates with 464 ohm loads at ss
xhdan ip in sah vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xckat sat gp ta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  ; 29 fF per tank side with the coupling
xckah sah gn ta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xbpat sat refp ta vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; full CMOS drive
xbpah sah refn ta vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtaila ta ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=52 mult=52  ; 52 units, 1.2 mA at tt

* LATCH B (Q), TRANSPARENT WHILE inn IS HIGH
xrlbp vdd qp vss sky130_fd_pr__res_high_po_2p85 l=3.6
xrlbn vdd qn vss sky130_fd_pr__res_high_po_2p85 l=3.6
xtrbp qn ip sbt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xtrbn qp in sbt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xhdbp qn qp sbh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xhdbn qp qn sbh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xckbt sbt gn tb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xckbh sbh gp tb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xbpbt sbt refn tb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbpbh sbh refp tb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtailb tb ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=52 mult=52

* QUADRATURE TRIM
* A tail-current difference barely moves the latch delays, so the trim offsets the two clock gate
* biases, which moves the clock crossings. vbp sinks 8 - code units and vbn sinks code units.
xqp0 qp0 ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 0.9 uA unit
xqp0s vbp tqb0 qp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqp1 qp1 ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xqp1s vbp tqb1 qp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqp2 qp2 ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xqp2s vbp tqb2 qp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqpx vbp ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; code 100 balances
xqn0 qn0 ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn0s vbn trimq0 qn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn1 qn1 ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xqn1s vbn trimq1 qn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn2 qn2 ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xqn2s vbn trimq2 qn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DUTY TRIM
* ip sinks 8 - code units and in sinks code units. Each sink is gate-switched, so the capacitance on
* ip and in does not change with the code.
xdip0 ip gdip0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 11 uA unit
xdip0g gdip0 tdb0 ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdip0o gdip0 trimd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdip1 ip gdip1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xdip1g gdip1 tdb1 ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdip1o gdip1 trimd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdip2 ip gdip2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xdip2g gdip2 tdb2 ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdip2o gdip2 trimd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdipx ip ntail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; code 100 balances
xdin0 in gdin0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin0g gdin0 trimd0 ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdin0o gdin0 tdb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdin1 in gdin1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xdin1g gdin1 trimd1 ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdin1o gdin1 tdb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdin2 in gdin2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xdin2g gdin2 trimd2 ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdin2o gdin2 tdb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdinx in vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUTY TRIM REPLICA ON Q
* The same sinks and gate switches, fixed at code 100. Without them I runs at a lower common mode
* than Q, and the latches differ in delay by up to 0.7 degree.
xdqp0 qp gdqp0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdqp0g gdqp0 vdd ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqp0o gdqp0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqp1 qp gdqp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xdqp1g gdqp1 vdd ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqp1o gdqp1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqp2 qp gdqp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xdqp2g gdqp2 vss ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqp2o gdqp2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqpx qp ntail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdqn0 qn gdqn0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdqn0g gdqn0 vss ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqn0o gdqn0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqn1 qn gdqn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xdqn1g gdqn1 vss ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqn1o gdqn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqn2 qn gdqn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xdqn2g gdqn2 vdd ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqn2o gdqn2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdqnx qn vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cw_inp inp vss 8f  ; route from the tank and the coupling capacitor's bottom plate
cw_inn inn vss 8f
cw_gp gp vss 4f
cw_gn gn vss 4f
cw_ip ip vss 8f
cw_in in vss 8f
cw_qp qp vss 8f
cw_qn qn vss 8f
cw_refp refp vss 3f
cw_refn refn vss 3f
cw_ta ta vss 3f
cw_tb tb vss 3f
cw_ntail ntail vss 5f
cw_vck vck vss 3f
.ends iqdiv
