* TOGGLE STAGE
* Nine-transistor TSPC flip-flop whose output feeds its own data input.
* Rising clock edges toggle out; outb is its static inverse.
.subckt tspc16_stage clk rstb out outb vdd vss wn=0.65 wp=1.0 wno=0.65 wpo=1.3

* input p-latch, transparent while clk is low
xp1 p1 out vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 x clk p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn1 x out vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

* precharged evaluation
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

* output n-latch
xp4 out y vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn4 out y n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xn5 n3 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

* reset to out high, taken while clk is low, so x and y settle to their own
* levels for that state and no node fights the reset once the chain is still
xpr out rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; beats the n-latch while the clock above falls

* output inverter
xpo outb out vdd vdd sky130_fd_pr__pfet_01v8 w={wpo} l=0.15 nf=1 ad={wpo*0.29} as={wpo*0.29} pd={2*wpo+0.58} ps={2*wpo+0.58}
xno outb out vss vss sky130_fd_pr__nfet_01v8 w={wno} l=0.15 nf=1 ad={wno*0.29} as={wno*0.29} pd={2*wno+0.58} ps={2*wno+0.58}

* KEEPERS
* The count must stand still while the clock is stopped at either level, and
* pfet leakage at 125 C flips a floating node within a microsecond. Every node
* that floats in a stopped state gets a keeper held to about 15 uA by a 100 k
* poly resistor on its rail side. A long transistor would do the same but hang
* its channel capacitance on the node.
xkop kop outb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrkop kop vdd vss sky130_fd_pr__res_high_po_0p35 l=100
xkon kon outb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrkon kon vss vss sky130_fd_pr__res_high_po_0p35 l=100

* y high while out is low; y low while out is high and clk is high
xkyp kyp out y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrkyp kyp vdd vss sky130_fd_pr__res_high_po_0p35 l=100
xkyn kyn out y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrkyn kyn n2 vss sky130_fd_pr__res_high_po_0p35 l=100

* x low while clk is high, from its own inverse: gating it by y would pull x
* down while y evaluates, and leaving it on while clk is low slows x rising
xpxi xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnxi xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkx kx xb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkxc kxc clk kx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrkx kxc vss vss sky130_fd_pr__res_high_po_0p35 l=100
.ends tspc16_stage

.subckt tspc16 div_clk gate fb_clk state0 state1 state2 state3 vdd vss

* INPUT CLOCK GATE
* gate is retimed by a master-slave latch pair on clkd. The master resolves
* for half a cycle before the slave opens, and the slave changes only while
* clkd is low, so an asynchronous gate never cuts a clock pulse short.
* A second pair delays the clock enable by one more cycle, and the chain is
* reset during that cycle after each rise of gate.

* input clock restorer
* div_clk drives this inverter alone, and the latches and the clock nand all
* run on clkb and clkd, so the retiming is kept against one clock. At ss,
* -40 C and 2.9 GHz div_clk swings only from 0.3 to 1.7 V with slow edges,
* and latches gated by it directly opened too briefly.
xpi clkb div_clk vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 nf=4 ad=1.02 as=1.52 pd=8.16 ps=12.24 ; threshold set for the clock duty at both ss ends
xni clkb div_clk vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58
xpd clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.38 as=0.75 pd=3.18 ps=6.36
xnd clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.19 as=0.38 pd=1.88 ps=3.76
cw_clkb clkb vss 2f
cw_clkd clkd vss 2f

* master latch, open while clkd is high
xnm master clkd gate vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpm master clkb gate vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpmi masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.26 ps=4.52 ; drives the slave node through its pass gate
xnmi masterb master vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmk1 mk1 masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpmk2 master clkd mk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnmk2 master clkb mk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnmk1 mk2 masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave latch, open while clkd is low; enable = gate retimed
xns slave clkb masterb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; settles within a low phase of clkd at 2.9 GHz, ss, -40 C
xps slave clkd masterb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsi enable slave vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58
xnsi enable slave vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsk1 sk1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsk2 slave clkb sk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsk2 slave clkd sk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsk1 sk2 enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second master, open while clkd is high
xnm2 master2 clkd enable vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpm2 master2 clkb enable vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpmi2 master2b master2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.26 ps=4.52
xnmi2 master2b master2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmk3 mk3 master2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpmk4 master2 clkd mk3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnmk4 master2 clkb mk4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnmk3 mk4 master2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second slave, open while clkd is low; run is the clock enable
xnt2 slave2 clkb master2b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2 slave2 clkd master2b vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsi2 run slave2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58
xnsi2 run slave2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsk3 sk3 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsk4 slave2 clkb sk3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsk4 slave2 clkd sk4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsk3 sk4 run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset while enable is high and run is still low
* The count read while gate is low must survive, so the reset waits for the
* rise of gate rather than acting while gate is low.
* The nand takes hold, the inverse of run, so slave2 drives the run inverter
* alone and settles within the low phase at ss, -40 C.
xph hold run vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh hold run vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpr1 rstb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; releases the chain before the first clk0 edge
xpr2 rstb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnr1 rstb enable nr vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 nr hold vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_rstb rstb vss 2f

* clock nand and driver; clkd sits next to the output for the shorter path
xpa clk0b clkd vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58 ; nand and driver keep the clkd duty
xpb clk0b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; only holds clk0b while stopped
xna clk0b clkd na vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58
xnb na run vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.58 as=0.29 pd=4.58 ps=2.58
xpc clk0 clk0b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=6.58
xnc clk0 clk0b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.36 as=0.73 pd=3.08 ps=5.58
cw_clk0 clk0 vss 2f

* RIPPLE CHAIN
* Each stage is clocked by the inverse of the one before, so the chain counts up.
x0 clk0 rstb out0 outb0 vdd vss tspc16_stage wn=1.0 wp=1.5 wno=0.65 wpo=1.3 ; 2.7 GHz at a 35 to 68 % clock duty
x1 outb0 rstb out1 outb1 vdd vss tspc16_stage wn=0.65 wp=1.0 wno=0.65 wpo=1.3 ; half rate and below
x2 outb1 rstb out2 outb2 vdd vss tspc16_stage wn=0.65 wp=1.0 wno=0.65 wpo=1.3
x3 outb2 rstb out3 outb3 vdd vss tspc16_stage wn=0.65 wp=1.0 wno=0.65 wpo=3.0 ; drives the feedback driver
cw_outb0 outb0 vss 1f
cw_outb1 outb1 vss 1f
cw_outb2 outb2 vss 1f

* STATE BUFFERS
* state[3:0] counts up by one on every div_clk rising edge that gate lets
* through: 0 right after fb_clk rises, then 1, 2 ... 15, and the next edge
* returns it to 0 and raises fb_clk. gate is sampled on the falling edges of
* div_clk. The cycle after the first falling edge that sees gate high resets
* the chain to 15 (fb_clk low), and the rising edge after the next falling edge
* is the first counted, which raises fb_clk. After gate falls, one more edge is
* counted, so a window keeps its length. The chain ripples for up to about 1 ns
* after an edge, so read the states once gate has been low for a few
* nanoseconds. They then stay static for as long as gate stays low, and the
* count is not cleared until gate rises again.
xps0 state0 outb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small: read only while stopped
xns0 state0 outb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps1 state1 outb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1 state1 outb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps2 state2 outb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns2 state2 outb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps3 state3 outb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns3 state3 outb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_state0 state0 vss 5f
cw_state1 state1 vss 5f
cw_state2 state2 vss 5f
cw_state3 state3 vss 5f

* FEEDBACK DRIVER
* Skewed toward the rising edge of fb_clk, which the PFD acts on.
xpd1 fbm outb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.36 as=0.73 pd=3.08 ps=5.58
xnd1 fbm outb3 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=10.58
xpd2 fb_clk fbm vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; PFD, logic and 20 fF of wire
xnd2 fb_clk fbm vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58
cw_fb_clk fb_clk vss 5f
.ends tspc16
