pdcur: supply current of the whole top level in power-down, reference running
.include ../ip/clavenn.sp
.include ../ip/models/coil.sp

.param fref=153meg
.param edge=100p

* SUPPLIES
vdd_cp vdd_cp 0 {vdd}
vdd_vco vdd_vco 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vload vdd_load 0 {vdd}

* POWER-DOWN LEVELS
* As the logic holds them with pd high: the run logic in reset, so band 8, pump code 0, trim code
* 16 and I/Q trims 4 unless a register forces them.
vpd pd 0 {vdd}
vbias_pd bias_pd 0 {vdd}
vvco_en vco_en 0 0
vdiv_en div_en 0 0
vbuf_en buf_en 0 0
vbypass bypass 0 0
vbyp_clk byp_clk 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 0
vicp4 icp4 0 0
vcp_en cp_en 0 0
vhold0 hold0 0 0
vhold1 hold1 0 0
vrtrim0 rtrim0 0 0
vrtrim1 rtrim1 0 0
vrtrim2 rtrim2 0 0
vrtrim3 rtrim3 0 0
vrtrim4 rtrim4 0 {vdd}
vrc_start rc_start 0 0
vtrimd0 trimd0 0 0
vtrimd1 trimd1 0 0
vtrimd2 trimd2 0 {vdd}
vtrimq0 trimq0 0 0
vtrimq1 trimq1 0 0
vtrimq2 trimq2 0 {vdd}
vgate gate 0 0
vpwin_clr pwin_clr 0 {vdd}

* REFERENCE
* A kit buffer on the chip side of the pad, fed through 50 ohm, at the top of the reference range.
* It starts after the operating point, so the first time point is the top level's static current.
vref src 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fref-edge} {1/fref})
rref src refa 50
xpad refa 0 0 vdd_load vdd_load ref_clk sky130_fd_sc_hd__buf_4

* TOP LEVEL
xtop ref_clk pd bias_pd vco_en div_en buf_en bypass byp_clk
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4 cp_en hold0 hold1
+ rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rc_start rc_trip vref_ok
+ trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 gate
+ tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n fb_clk state0 state1 state2 state3 pwin pwin_clr ref_logic vctrl
+ vdd_cp vdd_vco vdd_div vdd_buf 0 clavenn
xcoil tank_p tank_n vdd_vco coil

* LOADS
* Outputs as in the loop benches, ref_logic into the logic's clock port as in the bypass bench.
xload_ip clk_i_p 0 0 vdd_load vdd_load load_ip sky130_fd_sc_hd__clkinv_4
xload_in clk_i_n 0 0 vdd_load vdd_load load_in sky130_fd_sc_hd__clkinv_4
xload_qp clk_q_p 0 0 vdd_load vdd_load load_qp sky130_fd_sc_hd__clkinv_4
xload_qn clk_q_n 0 0 vdd_load vdd_load load_qn sky130_fd_sc_hd__clkinv_4
cl_ip clk_i_p 0 30f
cl_in clk_i_n 0 30f
cl_qp clk_q_p 0 30f
cl_qn clk_q_n 0 30f
cw_ref_logic ref_logic 0 16f
xclktree ref_logic 0 0 vdd_load vdd_load clktree sky130_fd_sc_hd__inv_1
xport_in ref_logic 0 0 vdd_load vdd_load logic_clk sky130_fd_sc_hd__buf_4
cfb_logic fb_clk 0 10f
crc_trip rc_trip 0 5f
cvref_ok vref_ok 0 5f
cpwin pwin 0 5f
cstate0 state0 0 5f
cstate1 state1 0 5f
cstate2 state2 0 5f
cstate3 state3 0 5f

* vctrl floats in power-down, held only by leakage, so the operating point holds it at the
* filter's middle level. Left to a nodeset, Newton failed on it and gmin stepping drove the
* varactor's cosh out of range, which voids the run.
.options method=trap klu itl1=200
.ic v(vctrl)={17/36*vdd}
.tran 50p {1n+3.05/fref}

* STATIC, REFERENCE LOW
.meas tran static_cp find i(vdd_cp) at=0
.meas tran static_vco find i(vdd_vco) at=0
.meas tran static_div find i(vdd_div) at=0
.meas tran static_buf find i(vdd_buf) at=0
.meas tran static_ua param='-1e6*(static_cp+static_vco+static_div+static_buf)'

* AVERAGE OVER TWO REFERENCE CYCLES
.meas tran avg_cp avg i(vdd_cp) from={1n+1/fref} to={1n+3/fref}
.meas tran avg_vco avg i(vdd_vco) from={1n+1/fref} to={1n+3/fref}
.meas tran avg_div avg i(vdd_div) from={1n+1/fref} to={1n+3/fref}
.meas tran avg_buf avg i(vdd_buf) from={1n+1/fref} to={1n+3/fref}
.meas tran pd_vdd_cp_ua param='-1e6*avg_cp'
.meas tran pd_vdd_vco_ua param='-1e6*avg_vco'
.meas tran pd_vdd_div_ua param='-1e6*avg_div'
.meas tran pd_vdd_buf_ua param='-1e6*avg_buf'
.meas tran pd_current_ua param='pd_vdd_cp_ua+pd_vdd_vco_ua+pd_vdd_div_ua+pd_vdd_buf_ua'
.meas tran toggling_ua param='pd_current_ua-static_ua'

.end
