bypass: reference bypass, reference at 45 and 55 % duty halved by a logic flip-flop into the divider, oscillator off
.include ../ip/refbuf.sp
.include ../ip/pfd.sp
.include ../ip/iqdiv.sp
.include ../ip/iqbuf.sp
.include ../ip/tspc16.sp

.param fref=150meg
.param duty=0.45
.param edge=100p

* SUPPLIES
vdd_ref vdd_ref 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_vco vdd_vco 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_buf vdd_buf 0 {vdd}

* REFERENCE
* A kit buffer on the chip side of the pad drives ref_clk, fed through 50 ohm. The 50 % points of
* the source are duty/fref apart.
vref src_ref 0 pulse(0 {vdd} 1n {edge} {edge} {duty/fref-edge} {1/fref})
rref src_ref ref_pad 50
xpad ref_pad 0 0 vdd_ref vdd_ref ref_clk sky130_fd_sc_hd__buf_4

vpd pd 0 0
xrefbuf ref_clk pd ref_d ref_logic vdd_ref 0 refbuf

* ref_d into the PFD with its feedback input still, as in bypass
cw_ref_d ref_d 0 8f
xpfd ref_d 0 pd 0 up upb dn dnb pwin vdd_ref 0 pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

* LOGIC
* byp_clk as the logic's flow builds it: port buffers, a toggle flip-flop with the chip reset and
* byp_sel on its input, and an inverter for the rest of the logic's clock tree on ref_logic.
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vbyp_sel byp_sel 0 {vdd}
cw_ref_logic ref_logic 0 16f
xclktree ref_logic 0 0 vdd_logic vdd_logic clktree sky130_fd_sc_hd__inv_1
xport_in ref_logic 0 0 vdd_logic vdd_logic logic_clk sky130_fd_sc_hd__buf_4
xtoggle logic_clk byp_next rst_n 0 0 vdd_logic vdd_logic byp_q sky130_fd_sc_hd__dfrtp_1
xnext byp_q byp_sel 0 0 vdd_logic vdd_logic byp_next sky130_fd_sc_hd__nor2b_1
xport_out byp_q 0 0 vdd_logic vdd_logic byp_clk sky130_fd_sc_hd__buf_4
cw_logic_clk logic_clk 0 2f
cw_byp_q byp_q 0 2f
cw_byp_next byp_next 0 1f

* ROUTE TO THE DIVIDER
* 200 um on metal 3. The comparison run without the flip-flop moves this route to ref_logic.
rw_byp byp_clk ref_byp 30
cw_ref_byp ref_byp 0 20f

* OSCILLATOR OFF
* The coil holds the tank at vdd. 100 ohm a side stands for the tank impedance, as in the divider's
* own bench.
rtank_p vdd_vco tank_p 100
rtank_n vdd_vco tank_n 100

* CONTROLS
vbyp bypass 0 {vdd}
ven en 0 {vdd}
vtd0 trimd0 0 0
vtd1 trimd1 0 0
vtd2 trimd2 0 {vdd}
vtq0 trimq0 0 0
vtq1 trimq1 0 0
vtq2 trimq2 0 {vdd}
vgate gate 0 {vdd}

* DIVIDER, CONVERTERS AND TSPC16
xiqdiv tank_p tank_n ref_byp bypass ip in qp qn trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 en vdd_div 0 iqdiv
xiqbuf ip in qp qn clk_i_p clk_i_n clk_q_p clk_q_n div_clk en vdd_buf 0 iqbuf
xtspc div_clk gate fb_clk state0 state1 state2 state3 vdd_div 0 tspc16
cw_div_clk div_clk 0 10f
cw_fb_clk fb_clk 0 20f
cw_ip ip 0 6f
cw_in in 0 6f
cw_qp qp 0 6f
cw_qn qn 0 6f

* OUTPUT LOADS
xload_ip clk_i_p 0 0 vdd_buf vdd_buf load_ip sky130_fd_sc_hd__clkinv_4
xload_in clk_i_n 0 0 vdd_buf vdd_buf load_in sky130_fd_sc_hd__clkinv_4
xload_qp clk_q_p 0 0 vdd_buf vdd_buf load_qp sky130_fd_sc_hd__clkinv_4
xload_qn clk_q_n 0 0 vdd_buf vdd_buf load_qn sky130_fd_sc_hd__clkinv_4
cl_ip clk_i_p 0 30f
cl_in clk_i_n 0 30f
cl_qp clk_q_p 0 30f
cl_qn clk_q_n 0 30f
cl_load_ip load_ip 0 5f
cl_load_in load_in 0 5f
cl_load_qp load_qp 0 5f
cl_load_qn load_qn 0 5f

* START
* The ring starts slightly off balance near its running common mode.
.ic v(ip)={vdd-0.29} v(in)={vdd-0.31} v(qp)={vdd-0.3} v(qn)={vdd-0.3}

* trtol=1 at 50 ps steps reads the spacing within 0.03 degree of 10 ps steps for 40 % of their CPU.
* The default trtol moved it by 0.2 degree between 10 and 50 ps steps.
.options method=trap klu trtol=1

.control
* Two reference duties, each written out for bypass.py: the supply, ref_clk, the divider's
* bypass input and the four outputs.
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach case 45 55
  alterparam duty = 0.$case
  reset
  tran 50p 190n 0 50p
  wrdata bypass_d$case v(vdd_buf) v(ref_clk) v(ref_byp) v(clk_i_p) v(clk_q_p) v(clk_i_n) v(clk_q_n)
  echo "bypass case d$case written"
end
.endc

.end
