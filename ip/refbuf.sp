.subckt refbuf ref_clk pd ref_d ref_logic vdd vss

* POWER-DOWN GATE
xpp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nand, ref_clk next to the output
xpa gatedb ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb gatedb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; only holds gatedb in power-down
xna gatedb ref_clk na vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnb na pdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* PFD DRIVER
* Three stages, each skewed toward the devices that make the rising edge of
* ref_d, which the PFD acts on. The falling edge is left slower.
xp1 gated gatedb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.35 as=0.70 pd=2.98 ps=5.38
xn1 gated gatedb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xp2 gatedd gated vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 ad=0.46 as=0.93 pd=3.78 ps=6.98
xn2 gatedd gated vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 ad=0.46 as=0.93 pd=3.78 ps=6.98
xp3 ref_d gatedd vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 nf=4 ad=1.31 as=1.96 pd=10.16 ps=15.24 ; PFD input and 8 fF of wire
xn3 ref_d gatedd vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 ad=0.46 as=0.93 pd=3.78 ps=6.98
cw_ref_d ref_d vss 3f

* LOGIC DRIVER
* Ungated, because the logic's clock and its SPI port run in power-down. It drives only the logic's
* clock input and wire, so it is kept small: its switching is most of this block's power-down current.
xpl1 logicb ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnl1 logicb ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpl2 ref_logic logicb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl2 ref_logic logicb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ref_logic ref_logic vss 5f
cw_ref_clk ref_clk vss 3f
.ends refbuf
