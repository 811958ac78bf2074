* Dynamic flip-flop with D tied high. Node a precharges while clk is low and b
* falls on the rising clock edge. Once q and the other flop's output qo are both
* high, a is pulled low through the reset resistor at rtail, so b rises again.
* While pd is high, a is held low and its precharge is cut, so q stays low
* whatever the clock does.
.subckt pfd_dff clk qo q rtail pd vdd vss

* PRECHARGE
* The clk device sits next to a, so a shares no charge with the stack while clk
* is high after a reset. The pd device sits at the rail, away from a.
xp_pd np pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, in series with the precharge
xp_q na q np vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_qo na qo np vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_clk a clk na vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
xn_q a q nr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide so the resistor sets the time
xn_qo nr qo rtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_pd a pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, adds little to a

* EVALUATE
* The clk device sits next to b, so b is isolated from the stack while clk is low.
xp_a b a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; fast reset edge on b
xn_clk b clk nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_a nb a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
xp_out q b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 ; both reset stacks, driver, window gate
xn_out q b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends pfd_dff

* Complementary output pair. The always-on pass gate stands in for the extra
* inverter of the complement path, so out and outb cross together.
.subckt pfd_drv q out outb vdd vss

* SPLIT
xp_s s q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
xn_s s q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1

* TRUE PATH
xn_t st vdd s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_t st vss s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_o out st vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pump steering gates plus wire
xn_o out st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPLEMENT PATH
xp_m sm s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_m sm s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_ob outb sm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ob outb sm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_drv

.subckt pfd ref_d fb_clk pd pwin_clr up upb dn dnb pwin vdd vss

* FLIP-FLOPS
xff_up ref_d qdn qup rtail pd vdd vss pfd_dff
xff_dn fb_clk qup qdn rtail pd vdd vss pfd_dff

* RESET RESISTOR
* Both reset stacks discharge through this one resistor, which sets equal
* margins to 100 ps at ff and 200 ps at ss. It is shared so UP and DN see the
* same reset edge.
xr_rst rtail vss vss sky130_fd_pr__res_high_po_0p69 l=0.6

* OUTPUT DRIVERS
xdrv_up qup up upb vdd vss pfd_drv
xdrv_dn qdn dn dnb vdd vss pfd_drv

* PHASE WINDOW
* The set pulse is high from one window after UP or DN rises until that output falls.
xp_oa noa qup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_ob orb qdn noa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_oa orb qup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_ob orb qdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window delay, slow rise through the resistor and fast fall
xp_w nw orb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr_win nw win vss sky130_fd_pr__res_high_po_0p35 l=34.15  ; 34.9 k, shorter than 38 k to allow for its own 1.2 fF
xn_w win orb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc_win vdd win vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate capacitor
xp_wi winb win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_wi winb win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set = (up or dn) and win and not pd
* pd cuts the set pulse at once, so it clears the flag without waiting for UP or DN to fall.
xp_pc npc pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; as wide as the stack it joins, so the window moves little
xp_pa npa orb npc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_pb set winb npa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn_pa set orb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_pb set winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_pc set pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_set set vss 1f

* FLAG
* pwin is set by the window pulse and held until pwin_clr or pd. keep = nor(pwin_clr, pd).
xp_ka nka pwin_clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small, the clear lasts nanoseconds
xp_kb keep pd nka vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_ka keep pwin_clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_kb keep pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* flagb = not(set or (flag and keep)). The set device alone pulls flagb low and its pfet cuts the
* pull-up, so a set that meets a clear wins without a fight and no violation is lost.
xn_fs flagb set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the hold path, a short set pulse flips it
xn_fh flagb flag nfh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only holds the state
xn_fk nfh keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_fh npf flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_fk npf keep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_fs flagb set npf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_fl flag flagb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; light node, regenerates fast
xn_fl flag flagb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_flagb flagb vss 1f
cw_flag flag vss 1f

* output buffer
* Two stages of gain after the latch, so a set pulse too short to flip it leaves pwin low
* instead of passing a runt to the logic.
xp_b1 flagn flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_b1 flagn flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_b2 pwin flagn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; logic input and wire
xn_b2 pwin flagn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_pwin pwin vss 5f
.ends pfd
