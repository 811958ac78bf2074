vco_start: power-up from zero supplies, the bandgap raising vref_ok and the sequencer's flops raising en, in the lowest, a middle and the highest band, with the divider's load
.include ../ip/vco.sp
.include ../ip/vref.sp
.include ../ip/bias.sp
.include ../ip/iqdiv.sp
.include ../ip/models/coil.sp
* Below about 0.7 V of supply the kit flip-flops' latches sit between their rails, and Newton
* needed about 40 iterations a time point and a rejected point in four (144 CPU s to reach
* vref_ok). A 10 Gohm shunt on every node (0.18 nA at 1.8 V) cut that to 5 s.
.options method=trap klu rshunt=1e10

.param band=0 tramp=1u tkick=1
.param tclk=13.333n tclk0={tramp+5n}

* SUPPLIES
* Every supply rises from zero over tramp through 1 ohm of package and source. A board regulator
* ramps more slowly; 1 us keeps the run cheap, and the supply has settled before vref_ok rises.
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rtank vsup vddosc 1
rload vsup vddload 1
rbias vsup vddbias 1
rlogic vsup vddlogic 1

* BIAS AND BANDGAP
* bias_pd is low from the start, so the bandgap comes up with the supply. The sequencer holds
* it until three logic cycles after reset, a start at full supply that the vref bench covers.
vpd pd 0 0
xbias pd vss vss vss vss vss ibias vvar iref vref_ok vddbias vss bias
xibload ibias ibias vddbias vddbias sky130_fd_pr__pfet_01v8 w=5.68 l=0.15 nf=2 ad=0.82 as=1.65 pd=6.26 ps=12.5 ; pump's reference input
cw_vref_ok vref_ok vss 10f
vgnd vss 0 0

* SEQUENCER
* vref_ok passes the logic's two-flop synchroniser, and the state register raises vco_en and
* div_en on the next edge, two to three logic cycles after vref_ok. The logic clock (reference
* over two, 75 MHz) and reset start once the supply is up, and reset holds the flops low while
* the supply rises.
vclk clksrc 0 pulse(0 {vdd} {tclk0} 100p 100p {tclk/2-100p} {tclk})
rclk clksrc clkin 100
xclkbuf clkin vss vss vddlogic vddlogic clk sky130_fd_sc_hd__clkbuf_2
vrst rstsrc 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdd})
rrst rstsrc rstin 100
xrstbuf rstin vss vss vddlogic vddlogic rst_n sky130_fd_sc_hd__buf_1
xsync1 clk vref_ok rst_n vss vss vddlogic vddlogic sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 clk sync1 rst_n vss vss vddlogic vddlogic sync2 sky130_fd_sc_hd__dfrtp_1
xstate clk sync2 rst_n vss vss vddlogic vddlogic enq sky130_fd_sc_hd__dfrtp_1
xenbuf enq vss vss vddlogic vddlogic en sky130_fd_sc_hd__buf_2
xdivenbuf enq vss vss vddlogic vddlogic div_en sky130_fd_sc_hd__buf_2
cw_clk clk vss 20f
cw_en en vss 20f
cw_div_en div_en vss 20f

* BAND
* Logic levels on the logic supply
vband0 band0 0 pwl(0 0 {tramp} {vdd*(band-2*floor(band/2))})
vband1 band1 0 pwl(0 0 {tramp} {vdd*(floor(band/2)-2*floor(band/4))})
vband2 band2 0 pwl(0 0 {tramp} {vdd*(floor(band/4)-2*floor(band/8))})
vband3 band3 0 pwl(0 0 {tramp} {vdd*floor(band/8)})

* CONTROL VOLTAGE
* The filter holds vctrl at 0.85 V through its ladder tap and hold switches (about 0.5 kohm) onto
* C1, whose lower plate the hold grounds.
vhold hold 0 pwl(0 0 {tramp} 0.85)
rhold hold vctrl 500
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=18
cw_vctrl vctrl vss 15f

* OSCILLATOR AND COIL
xcoil outp outn vddosc coil
xdut outp outn vctrl vvar iref band0 band1 band2 band3 en vddosc vss vco
cw_iosc iref vss 15f

* DIVIDER
xdiv outp outn 0 0 divip divin divqp divqn 0 0 vddload 0 0 vddload div_en vddload 0 iqdiv
cload_ip divip 0 20f
cload_in divin 0 20f
cload_qp divqp 0 20f
cload_qn divqn 0 20f
cw_divp outp 0 10f
cw_divn outn 0 10f

* NOISE
* The tank is symmetric and would stay balanced. A kick of 50 aC every nanosecond from en's rise,
* about the tank's thermal noise (kT/C is 75 uV on 0.75 pF), lets it start as from noise.
ikick outp outn pulse(0 10u {tkick} 5p 5p 0 1n)

.control
set num_threads=1
set numdgt=10

* The power-up runs at the step that accuracy allows (nostepsizelimit), and from the clock edge
* that raises en on at 5 ps, since ngspice sets its largest step when a run starts or resumes,
* and 5 ps over the whole power-up would cost twenty times as much. A first run to the
* synchroniser's second flop finds that edge, and the second run repeats it exactly up to there.
* The swing is read 57 to 60 ns after en, once the amplitude loop has settled.
set bands = ( 0 8 15 )
set start_worst = 0
set swing_worst = 1e3
let k = 1
while k <= 3
  set b = $bands[$&k]
  alterparam band = $b
  alterparam tkick = 1
  reset
  save sync2 clksrc
  set nostepsizelimit
  stop when v(sync2) > 0.8
  tran 5p 4u uic
  delete all
  meas tran clk1 when v(clksrc)=0.8 rise=1
  meas tran clk2 when v(clksrc)=0.8 rise=2
  meas tran clklast when v(clksrc)=0.8 rise=last
  let edge = clklast + clk2 - clk1
  set edge = "$&edge"
  destroy all

  alterparam tkick = $edge
  reset
  save outp outn en vref_ok sync2 vvar xbias.vbg vsup
  set nostepsizelimit
  let tfine = $edge - 0.2e-9
  stop when time > $&tfine
  tran 5p 4u uic
  delete all
  unset nostepsizelimit
  stop when v(en) > 0.8
  resume
  delete all
  let tstop = time[length(time)-1] + 60.1e-9
  stop when time > $&tstop
  resume
  delete all

  meas tran vfinal max v(vsup)
  let half = vfinal/2
  meas tran tok when v(vref_ok)=$&half rise=1
  meas tran ten when v(en)=$&half rise=1
  meas tran vvar_en find v(vvar) at=$&ten
  meas tran vbg_en find v(xbias.vbg) at=$&ten
  let vvar_short = vbg_en - vvar_en
  let ts = ten + 57e-9
  let te = ten + 60e-9
  meas tran vpk max v(outp) from=$&ts to=$&te
  meas tran vav avg v(outp) from=$&ts to=$&te
  let swing = vpk - vav
  let level = vav + 0.9*swing
  meas tran t90 when v(outp)=$&level rise=1 td=$&ten
  let tstart = (t90 - ten)*1e9
  let tok_ns = tok*1e9
  let ten_ns = (ten - tok)*1e9
  echo "vref_ok_ns_b$b = $&tok_ns"
  echo "en_after_ok_ns_b$b = $&ten_ns"
  echo "vvar_short_v_b$b = $&vvar_short"
  echo "start_ns_b$b = $&tstart"
  echo "start_swing_v_b$b = $&swing"
  let worst = $start_worst
  if tstart > worst
    set start_worst = "$&tstart"
  end
  let worst = $swing_worst
  if swing < worst
    set swing_worst = "$&swing"
  end
  destroy all
  let k = k + 1
end
echo "start_ns = $start_worst"
echo "start_swing_v = $swing_worst"
.endc

.end
