refbuf: ref_d delay and edges, power-down hold of ref_d, power at 150 MHz
.include ../ip/refbuf.sp
.include ../ip/pfd.sp

.param tper={1/150e6}
.param td=1n

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* REFERENCE
* A kit buffer on the chip side of the pad drives ref_clk, fed through 50 ohm.
vref src 0 pulse(0 {vdd} {td} 100p 100p {tper/2-100p} {tper})
rref src refa 50
xref refa 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_4

* POWER-DOWN
* pd is asserted for cycles 8 to 13; both edges fall while ref_clk is low.
vpd pdsrc 0 pwl(0 0 {td+7.75*tper} 0 {td+7.75*tper+50p} {vdd} {td+13.75*tper} {vdd} {td+13.75*tper+50p} 0)
rpd pdsrc pda 100
xpd pda 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

xdut ref_clk pd ref_d ref_logic vdut 0 refbuf

* LOADS
* The PFD and the 8 fF of wire of the top level on ref_d, its feedback input
* held low and its power-down shared with the buffer. Divider bypass and logic
* inputs on ref_logic (about 20 fF).
cw_ref_d ref_d 0 8f
xpfd ref_d 0 pd 0 up upb dn dnb pwin vdd 0 pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
clogic ref_logic 0 16f
xllogic ref_logic 0 0 vdd vdd nlogic sky130_fd_sc_hd__inv_1

.options method=trap
.tran 5p {td+18*tper}

* REF_D EDGES (cycle 3)
.meas tran tdr trig v(ref_clk) val={vdd/2} rise=3 targ v(ref_d) val={vdd/2} rise=3
.meas tran tdf trig v(ref_clk) val={vdd/2} fall=3 targ v(ref_d) val={vdd/2} fall=3
.meas tran trr trig v(ref_d) val={0.1*vdd} rise=3 targ v(ref_d) val={0.9*vdd} rise=3
.meas tran tff trig v(ref_d) val={0.9*vdd} fall=3 targ v(ref_d) val={0.1*vdd} fall=3
.meas tran ref_d_delay_rise_ps param='tdr*1e12'
.meas tran ref_d_delay_fall_ps param='tdf*1e12'
.meas tran ref_d_rise_ps param='trr*1e12'
.meas tran ref_d_fall_ps param='tff*1e12'

* REF_LOGIC EDGES
.meas tran tlr trig v(ref_clk) val={vdd/2} rise=3 targ v(ref_logic) val={vdd/2} rise=3
.meas tran tlrr trig v(ref_logic) val={0.1*vdd} rise=3 targ v(ref_logic) val={0.9*vdd} rise=3
.meas tran ref_logic_delay_ps param='tlr*1e12'
.meas tran ref_logic_rise_ps param='tlrr*1e12'

* POWER-DOWN: ref_d held low, ref_logic still running
.meas tran ref_d_max_pd_v max v(ref_d) from={td+8.5*tper} to={td+13.5*tper}
.meas tran logic_min_pd min v(ref_logic) from={td+8.5*tper} to={td+13.5*tper}
.meas tran logic_max_pd max v(ref_logic) from={td+8.5*tper} to={td+13.5*tper}
.meas tran ref_logic_swing_pd_v param='logic_max_pd-logic_min_pd'
.meas tran tresume when v(ref_d)={vdd/2} rise=9
.meas tran ref_d_resume_cycle param='floor((tresume-td)/tper)'

* POWER over four cycles with pd low
.meas tran iavg avg i(vdut) from={td+2*tper} to={td+6*tper}
.meas tran power_uw param='-iavg*vdd*1e6'
.meas tran ipd avg i(vdut) from={td+9*tper} to={td+13*tper}
.meas tran power_pd_uw param='-ipd*vdd*1e6'

.end
