* Clavenn top level: wiring of the leaf blocks and the wire loads between them

.include refbuf.sp
.include pfd.sp
.include cp.sp
.include vref.sp
.include bias.sp
.include lpf.sp
.include rccal.sp
.include vco.sp
.include iqdiv.sp
.include iqbuf.sp
.include tspc16.sp

.subckt clavenn ref_clk afe_pd bias_pd vco_en div_en buf_en bypass byp_clk
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4 cp_en hold0 hold1
+ rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rc_start rc_trip vref_ok
+ trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 gate
+ tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n fb_clk state0 state1 state2 state3 pwin pwin_clr ref_logic vctrl
+ vdd_cp vdd_vco vdd_div vdd_buf vss

* REFERENCE AND DETECTOR
xrefbuf ref_clk afe_pd ref_d ref_logic vdd_cp vss refbuf
xpfd ref_d fb_clk afe_pd pwin_clr up upb dn dnb pwin vdd_cp vss pfd

* PUMP, BIAS AND FILTER
xcp up upb dn dnb cp_en icp0 icp1 icp2 icp3 icp4 rtrim2 rtrim3 rtrim4 ibias vctrl vdd_cp vss cp
xbias bias_pd rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 ibias vvar iosc vref_ok vdd_cp vss bias
xlpf vctrl hold0 hold1 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 vdd_cp vss lpf

* TIME-CONSTANT SENSOR
xrccal afe_pd rc_start rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rc_trip vdd_cp vss rccal

* OSCILLATOR (the coil is outside, between tank_p, tank_n and vdd_vco)
xvco tank_p tank_n vctrl vvar iosc band0 band1 band2 band3 vco_en vdd_vco vss vco

* DIVIDERS AND OUTPUTS
xiqdiv tank_p tank_n byp_clk bypass ip in qp qn trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 div_en vdd_div vss iqdiv
xiqbuf ip in qp qn clk_i_p clk_i_n clk_q_p clk_q_n div_clk buf_en vdd_buf vss iqbuf
xtspc div_clk gate fb_clk state0 state1 state2 state3 vdd_div vss tspc16

* WIRE LOADS BETWEEN BLOCKS
* Estimates for a 300 um by 400 um floor plan at about 0.1 fF/um on metal 2 to 4.
cw_vctrl vctrl vss 15f
cw_vvar vvar vss 10f
cw_iosc iosc vss 15f
cw_vref_ok vref_ok vss 10f
cw_ibias ibias vss 12f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_ref_d ref_d vss 8f
cw_fb_clk fb_clk vss 20f
cw_rtrim rtrim4 vss 10f
cw_rc_trip rc_trip vss 10f
cw_div_clk div_clk vss 10f
cw_ip ip vss 6f
cw_in in vss 6f
cw_qp qp vss 6f
cw_qn qn vss 6f
.ends clavenn
