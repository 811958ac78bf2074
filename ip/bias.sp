.subckt bias pd rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 ibias vvar iosc vref_ok vdd vss

* POWER-DOWN INVERTER
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BANDGAP
* vbg falls with temperature for the varactor bias, iosc is the oscillator's loop reference and
* vref_ok rises once both have settled.
xbg pd vbg iosc vref_ok vdd vss vref

* VDD LADDER
* Eleven equal units: the pump's reference at 2/11 of vdd.
xlad1 vdd lad9 vss sky130_fd_pr__res_high_po_0p35 l=24
xlad2 lad9 lad8 vss sky130_fd_pr__res_high_po_0p35 l=24
xlad3 lad8 lad7 vss sky130_fd_pr__res_high_po_0p35 l=24
xlad4 lad7 lad6 vss sky130_fd_pr__res_high_po_0p35 l=24
xlad5 lad6 lad5 vss sky130_fd_pr__res_high_po_0p35 l=24
xlad6 lad5 lad4 vss sky130_fd_pr__res_high_po_0p35 l=24
xlad7 lad4 lad3 vss sky130_fd_pr__res_high_po_0p35 l=24
xlad8 lad3 lad2 vss sky130_fd_pr__res_high_po_0p35 l=24
xlad9 lad2 vref vss sky130_fd_pr__res_high_po_0p35 l=24
xlad10 vref lad1 vss sky130_fd_pr__res_high_po_0p35 l=24
xlad11 lad1 ladbot vss sky130_fd_pr__res_high_po_0p35 l=24
xladsw ladbot pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.3 % of the vref tap
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF, corner near 2 MHz

* OTA TAIL BIAS
xtbd tailg tailg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtail tailg tailsw vss sky130_fd_pr__res_high_po_0p35 l=295.36
xtbsw tailsw pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtboff tailg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA
xtail tails tailg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the bias diode
xinref mir vref tails vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinfb gate rset tails vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmird mir mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiro gate mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF dominant pole
xgoff gate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiboff ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the pump mirrors at zero Vgs in power-down

* FOLLOWER AND SET RESISTOR
* Three times the filter's R: two groups of four units in parallel, then the filter's trimmed
* segments three times over, so Iref R of the filter holds at every trim code.
xfol ibias gate rset vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrset1 rset rmid vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrset2 rset rmid vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrset3 rset rmid vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrset4 rset rmid vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrset5 rmid rs4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrset6 rmid rs4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrset7 rmid rs4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrset8 rmid rs4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.37
xrst4 rs4 rs3 vss sky130_fd_pr__res_high_po_2p85 l=52.5
xrst3 rs3 rs2 vss sky130_fd_pr__res_high_po_2p85 l=25.62
xrst2 rs2 rs1 vss sky130_fd_pr__res_high_po_2p85 l=12.18
xrst1 rs1 rs0 vss sky130_fd_pr__res_high_po_2p85 l=5.462
xrst0 rs0 vss vss sky130_fd_pr__res_high_po_2p85 l=2.102

* TRIM SWITCHES
xsst4 rs4 rtb4 rs3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsst3 rs3 rtb3 rs2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsst2 rs2 rtb2 rs1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsst1 rs1 rtb1 rs0 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xsst0 rs0 rtb0 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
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

* VARACTOR BIAS BUFFER
* Follower on the bandgap's vbg, so a vctrl step that pushes charge through the varactor bias
* resistors is taken up by the buffer and the large capacitor, not by the bandgap's output.
xvbp vbn tailg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror of the OTA bias diode
xvbd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvboff vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvtail vtails vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; eight times the diode, about 44 uA
xvin_ref vmir vbg vtails vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xvin_fb vbuf vbuf vtails vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xvld_d vmir vmir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; longer pfet_01v8 bins need over 1.3 V here
xvld_o vbuf vmir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VARACTOR BIAS FILTER
* 3 kohm into 30 pF (thin-oxide gate in inversion) keeps the buffer's noise out above about
* 1 MHz, and a vctrl step moves vvar by under 2 % of the step.
xvfil vbuf vvar vss sky130_fd_pr__res_high_po_0p35 l=3.3
xvcap vss vvar vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96 m=15

* OPERATING POINT
* Starting values near the operating point. From a start at zero Newton's method needs over 100
* iterations at ff and -40 C, and the gmin stepping that follows drives the oscillator's
* varactors out of their model's range through vvar.
.nodeset v(ladbot)=0 v(rs4)=0 v(gate)=0.96 v(rset)=0.33 v(rmid)=0.165 v(mir)=0.72 v(tailg)=1.07 v(tails)=1.53

* WIRE LOADS
cw_ibias ibias vss 40f
cw_vvar vvar vss 60f
cw_vbuf vbuf vss 10f
cw_rset rset vss 20f
cw_vbg vbg vss 20f
.ends bias
