tspc16: start state after gate, count through a stop, highest count frequency
.include ../ip/tspc16.sp

.param tper=417p
.param td=0.2n
.param tg1={td+6.25*417p}
.param toff={td+43.25*417p}
.param tg2={td+63.25*417p}

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* INPUT CLOCK
* A kit clock buffer stands in for the divider's converter in iqbuf. Each
* divider has its own buffer from one source.
vclk src 0 pulse(0 {vdd} {td} 40p 40p {tper/2-40p} {tper})
rclk src clka 100
xclk_a clka 0 0 vdd vdd div_clk_a sky130_fd_sc_hd__clkbuf_4
xclk_b clka 0 0 vdd vdd div_clk_b sky130_fd_sc_hd__clkbuf_4
cw_div_clk_a div_clk_a 0 10f
cw_div_clk_b div_clk_b 0 10f

* GATE
* Low at the start, high at tg1, low at toff and high again at tg2. The same
* buffer as the clock puts the gate edges in the middle of the high phase of
* div_clk, so exactly toff - tg1 cycles are counted.
vgate gsrc 0 pwl(0 0 {tg1} 0 {tg1+30p} {vdd} {toff} {vdd} {toff+30p} 0 {tg2} 0 {tg2+30p} {vdd})
rgate gsrc gatea 100
xgate_a gatea 0 0 vdd vdd gate_a sky130_fd_sc_hd__clkbuf_4
xgate_b gatea 0 0 vdd vdd gate_b sky130_fd_sc_hd__clkbuf_4

* DIVIDERS
* Two dividers start from different states, one stage of b at mid-rail.
xdut_a div_clk_a gate_a fb_clk_a sa0 sa1 sa2 sa3 vdut 0 tspc16
xdut_b div_clk_b gate_b fb_clk_b sb0 sb1 sb2 sb3 vdd 0 tspc16
.ic v(xdut_a.out0)=0 v(xdut_a.out1)=1.7 v(xdut_a.out2)=0 v(xdut_a.out3)=1.7
.ic v(xdut_b.out0)=1.7 v(xdut_b.out1)=0 v(xdut_b.out2)=0.9 v(xdut_b.out3)=0

* LOADS
* PFD input and 20 fF of wire on fb_clk, one logic input on every output
cpfd_a fb_clk_a 0 10f
cwire_a fb_clk_a 0 20f
xlfb_a fb_clk_a 0 0 vdd vdd nfa sky130_fd_sc_hd__inv_1
xls0_a sa0 0 0 vdd vdd na0 sky130_fd_sc_hd__inv_1
xls1_a sa1 0 0 vdd vdd na1 sky130_fd_sc_hd__inv_1
xls2_a sa2 0 0 vdd vdd na2 sky130_fd_sc_hd__inv_1
xls3_a sa3 0 0 vdd vdd na3 sky130_fd_sc_hd__inv_1
cpfd_b fb_clk_b 0 10f
cwire_b fb_clk_b 0 20f
xlfb_b fb_clk_b 0 0 vdd vdd nfb sky130_fd_sc_hd__inv_1
xls0_b sb0 0 0 vdd vdd nb0 sky130_fd_sc_hd__inv_1
xls1_b sb1 0 0 vdd vdd nb1 sky130_fd_sc_hd__inv_1
xls2_b sb2 0 0 vdd vdd nb2 sky130_fd_sc_hd__inv_1
xls3_b sb3 0 0 vdd vdd nb3 sky130_fd_sc_hd__inv_1

.options method=trap klu

.control
let td = 0.2e-9
let ncount = 37
let nperiod = 4

* SEARCH
* Run 0 is at 2.4 GHz with a stop and a second start. Runs 1 to 7 halve the
* interval from 2.4 to 6.4 GHz, gate rising once. A run passes when both
* dividers give nperiod feedback periods of exactly 16 input cycles and their
* first edges agree within a quarter cycle.
let flow = 2.4
let fhigh = 6.4
let fmax = 0
let pass_2g4 = 0
let run = 0
while run < 8
  if run eq 0
    let fin = 2.4
  else
    let fin = (flow + fhigh) / 2
  end
  let tp = 1e-9 / fin
  let tg1 = td + 6.25 * tp
  let toff = tg1 + ncount * tp
  let tg2 = toff + 20 * tp
  let tstart = tg1
  let tstop = tg1 + (16 * nperiod + 10) * tp
  if run eq 0
    let tstart = tg2
    let tstop = tg2 + (16 * nperiod + 10) * tp
  else
    let toff = 2 * tstop
    let tg2 = 3 * tstop
  end
  alterparam tper = $&tp
  alterparam tg1 = $&tg1
  alterparam toff = $&toff
  alterparam tg2 = $&tg2
  reset
  let tstep = tp / 50
  tran $&tstep $&tstop
  meas tran vsup find v(vdd) at=1e-10
  let vth = vsup / 2

  * feedback edges after the last rise of gate; -1 marks an edge not found
  let ta = vector(nperiod + 1)
  let tb = vector(nperiod + 1)
  let k = 0
  while k < nperiod + 1
    let kr = k + 1
    let edge_a = -1
    let edge_b = -1
    meas tran edge_a when v(fb_clk_a)=$&vth rise=$&kr td=$&tstart
    meas tran edge_b when v(fb_clk_b)=$&vth rise=$&kr td=$&tstart
    let ta[k] = edge_a
    let tb[k] = edge_b
    let k = k + 1
  end
  let pass = 1
  let k = 0
  while k < nperiod
    if ta[k] < 0 or tb[k] < 0 or ta[k + 1] < 0 or tb[k + 1] < 0
      let pass = 0
    else
      let pa = (ta[k + 1] - ta[k]) / tp
      let pb = (tb[k + 1] - tb[k]) / tp
      if abs(pa - 16) > 0.5 or abs(pb - 16) > 0.5
        let pass = 0
      end
    end
    let k = k + 1
  end
  if abs(ta[0] - tb[0]) > 0.25 * tp
    let pass = 0
  end
  echo "run $&run at $&fin GHz: pass $&pass"

  if run eq 0
    * count through the stop, decoded as the logic does: the gate's rise leaves state 15 with
    * fb_clk low, so ncount cycles give 16 x (fb_clk rises) + state - 15
    let tread = toff + 10 * tp
    let tlate = tg2 - 0.5 * tp
    meas tran s0 find v(sa0) at=$&tread
    meas tran s1 find v(sa1) at=$&tread
    meas tran s2 find v(sa2) at=$&tread
    meas tran s3 find v(sa3) at=$&tread
    let state_read = (s0 gt vth) + 2 * (s1 gt vth) + 4 * (s2 gt vth) + 8 * (s3 gt vth)
    meas tran s0 find v(sa0) at=$&tlate
    meas tran s1 find v(sa1) at=$&tlate
    meas tran s2 find v(sa2) at=$&tlate
    meas tran s3 find v(sa3) at=$&tlate
    let state_late = (s0 gt vth) + 2 * (s1 gt vth) + 4 * (s2 gt vth) + 8 * (s3 gt vth)
    let rises = 0
    let k = 1
    while k < 6
      let edge_a = -1
      meas tran edge_a when v(fb_clk_a)=$&vth rise=$&k td=$&tg1
      if edge_a > 0 and edge_a < tread
        let rises = rises + 1
      end
      let k = k + 1
    end
    let count_read = 16 * rises + state_read - 15
    let count_error = count_read - ncount
    let hold_error = state_late - state_read

    * first edges after each rise of gate, in input cycles from the gate edge
    let first1_a = -1
    let first1_b = -1
    meas tran first1_a when v(fb_clk_a)=$&vth rise=1 td=$&tg1
    meas tran first1_b when v(fb_clk_b)=$&vth rise=1 td=$&tg1
    let cycles1 = (first1_a - tg1) / tp
    let cycles2 = (ta[0] - tg2) / tp
    let skew1 = abs(first1_a - first1_b) * 1e12
    let skew2 = abs(ta[0] - tb[0]) * 1e12
    let skew = skew1
    if skew2 > skew1
      let skew = skew2
    end
    let shift = abs(cycles2 - cycles1)
    echo "count_error = $&count_error"
    echo "hold_error = $&hold_error"
    echo "first_edge_cycles = $&cycles1"
    echo "first_edge_shift_cycles = $&shift"
    echo "reset_skew_ps = $&skew"
    let pass_2g4 = pass
    if pass eq 0
      let run = 8
    else
      let tfrom = ta[0]
      let tto = ta[nperiod]
      meas tran irun avg i(vdut) from=$&tfrom to=$&tto
      let idd_ua = -irun * 1e6
      echo "idd_2g4_ua = $&idd_ua"
      let vlow = 0.1 * vsup
      let vhigh = 0.9 * vsup
      meas tran trise trig v(fb_clk_a) val=$&vlow rise=2 td=$&tg2 targ v(fb_clk_a) val=$&vhigh rise=2 td=$&tg2
      let fb_rise_ps = trise * 1e12
      echo "fb_clk_rise_ps = $&fb_rise_ps"
    end
  else
    if pass eq 1
      let flow = fin
    else
      let fhigh = fin
    end
  end
  let run = run + 1
end
if pass_2g4 eq 1
  let fmax = flow
end
echo "fmax_ghz = $&fmax"
.endc

.end
