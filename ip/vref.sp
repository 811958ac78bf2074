.subckt vref pd vout iout ok vdd vss

* POWER-DOWN INVERTER
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CORE MIRROR
* 7.5 uA a unit, in weak inversion, so the vout branch at 0.47 V of Vsd (ss, supply 90 mV low)
* is still past the knee.
xpa da pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xpb db pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xpv vout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xpi iout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32 m=5 ; 37.5 uA

* BANDGAP CORE
* Q2 is eight units of Q1. Each branch carries Vbe/R2 plus dVbe/R1. R2a/R1 sets the zero
* temperature slope of the branch current times R. The resistors are high_po, a linear model
* far cheaper to simulate than xhigh_po, and its temperature coefficient of about 0.05 %/K
* makes the current itself fall by as much when hot.
* R2b is 8 % below R2a, so while both PNPs are off b sits below a and the OTA raises the
* current. The core then cannot rest between zero and its operating point.
* The drop resistors put the core drains near vout at tt, so every unit sees about the same
* Vsd and the same change of it with the supply.
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
xrda da a vss sky130_fd_pr__res_high_po_0p69 l=138.55
xrdb db b vss sky130_fd_pr__res_high_po_0p69 l=138.55
xr1 b e2 vss sky130_fd_pr__res_high_po_0p69 l=34.74
xr2a a vss vss sky130_fd_pr__res_high_po_0p69 l=398.23
xr2b b vss vss sky130_fd_pr__res_high_po_0p69 l=366.56

* OUTPUT
* vout is a core unit through a resistor of the core's kind into a PNP of eight units, so it
* falls with temperature by the PNP's Vbe slope (about -1.8 mV/K) from 1.14 V at 27 C. The
* oscillator's varactors follow vctrl less vvar, and this slope on vvar cancels most of the
* tank's fall with temperature. The resistor's drop is free of the resistor corner.
xr3 vout vq3 vss sky130_fd_pr__res_high_po_0p69 l=131.34
xq3 vss vss vq3 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
xcout vout vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF

* OTA
* An nfet pair with a pfet mirror, so the output follows vdd like the core gates. The pair is
* lvt to work at the Vbe common mode, 0.56 V at 125 C. The load is short so its pole stays
* well above the loop's crossing, which the large core gate sets.
xotb obias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xond obias obias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xotail otail obias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; 15 uA
xinb ld b otail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.9 ps=30.87
xina pgate a otail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.9 ps=30.87
xldd ld ld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xldo pgate ld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* START-UP
* A weak pull-up holds st high until the core runs, and st then pulls the core gates down. The
* kill path sinks several times the pull-up, but only once the OTA bias carries current and a is
* up at a PNP's Vbe. The OTA bias alone would release the start-up at ss, -40 C and 1.71 V with a
* near 0.2 V, where the OTA's pair is below threshold and the core can rest.
xsup st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xskill st obias skill vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xskilla skill a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; off with a at 0.2 V, on from the 0.53 V of 125 C
xsoff st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xson pgate st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
xpgoff pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoboff obias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* READY FLAG
* A sixteenth of a core unit charges the timer from the moment the core carries current, so ok
* rises only once the core has started, and about 400 ns later, when vout and iout have
* settled within about 1 %. A slow corner charges more slowly and waits longer. The first
* inverter is long so that the slow ramp draws little crossing current, and a weak pull-up
* latches the timer at vdd once ok is high, so the slow edge is cleaned up and the node does
* not rest on the current source alone.
xptmr tmr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctmr tmr vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF
xtmrhold tmr okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtmroff tmr pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok1p okb tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok1n okb tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok2p ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok2n ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OPERATING POINT
* Starting values near the operating point, so the core does not hold up the operating point of
* the blocks around it (see the bias block).
.nodeset v(pgate)=1.14 v(obias)=0.67 v(st)=0.014

* WIRE LOADS
cw_pgate pgate vss 20f
cw_a a vss 5f
cw_b b vss 5f
cw_vout vout vss 20f
cw_iout iout vss 20f
cw_st st vss 2f
cw_skill skill vss 1f
cw_tmr tmr vss 2f
cw_ok ok vss 5f
.ends vref
