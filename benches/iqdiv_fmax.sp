iqdiv: highest tank clock frequency that still divides by two with full quadrature outputs
.include ../ip/iqdiv.sp
.include ../ip/iqbuf.sp

.param fin=4.8g
.param amp=0.5

* SUPPLIES
vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}

* TANK CLOCK
* Differential sine about vdd with the smallest tank swing (0.5 V peak at ss), through the tank's
* source impedance.
vsp src_p 0 sin({vdd} {amp} {fin} 0 0 0)
vsn src_n 0 sin({vdd} {amp} {fin} 0 0 180)
rsp src_p inp 150
rsn src_n inn 150

* REFERENCE
* Bypass stays off, the reference still runs through its gating.
vref src_ref 0 pulse(0 {vdd} 0.3n 30p 30p 3.3n 6.67n)
rref src_ref ref_a 50
xref_buf ref_a 0 0 vdd_buf vdd_buf ref_byp sky130_fd_sc_hd__buf_4

* CONTROLS
* Trim codes at mid-scale (100).
vbyp bypass 0 0
ven en 0 {vdd}
vtrim_hi trim_hi 0 {vdd}

xdut inp inn ref_byp bypass ip in qp qn 0 0 trim_hi 0 0 trim_hi en vdd 0 iqdiv

* NEXT STAGE
xbuf ip in qp qn clk_i_p clk_i_n clk_q_p clk_q_n div_clk en vdd_buf 0 iqbuf
xload_ip clk_i_p 0 0 vdd_buf vdd_buf load_ip sky130_fd_sc_hd__clkinv_4
xload_in clk_i_n 0 0 vdd_buf vdd_buf load_in sky130_fd_sc_hd__clkinv_4
xload_qp clk_q_p 0 0 vdd_buf vdd_buf load_qp sky130_fd_sc_hd__clkinv_4
xload_qn clk_q_n 0 0 vdd_buf vdd_buf load_qn sky130_fd_sc_hd__clkinv_4
cl_ip clk_i_p 0 30f
cl_in clk_i_n 0 30f
cl_qp clk_q_p 0 30f
cl_qn clk_q_n 0 30f
xload_div div_clk 0 0 vdd_buf vdd_buf load_div sky130_fd_sc_hd__clkinv_2
cw_div_clk div_clk 0 10f

* START
.ic v(ip)={vdd-0.29} v(in)={vdd-0.31} v(qp)={vdd-0.3} v(qn)={vdd-0.3}

.options method=trap klu

.control
* SEARCH
* Upward from 4.8 GHz in 0.4 GHz steps (at most 12) to the first point that fails, then two
* halvings of the last interval, so at most 14 runs and 0.1 GHz resolution.
* A point passes when, over six output cycles after 6 ns, I and Q run at exactly half the input
* (1 %), Q follows I by 90 +/- 10 degree, and the differential swing of I and of Q is at least
* 0.8 of that at 4.8 GHz. The converted clocks are judged by the iqbuf_fmax bench.
* A failed measure keeps its old value, so each one is preset to a value that fails.
set lo = 0
set hi = 0
set phase = 1
set step = 0
set halvings = 0
set done = 0
repeat 14
  if $done = 0
    if $phase = 1
      let fclk = 4.8e9 + 0.4e9*$step
    else
      let fclk = ($lo + $hi)/2
    end
    set fs = "$&fclk"
    alterparam fin = $fs
    let tmax = 0.02/fclk
    let tstop = 6.3n + 16/fclk
    set tm = "$&tmax"
    set tp = "$&tstop"
    reset
    tran $tm $tp 0 $tm
    let fclk = $fs
    let vi = v(ip) - v(in)
    let vq = v(qp) - v(qn)

    let ir1 = 0
    let ir7 = 0
    let qr1 = 0
    let qr7 = 0
    meas tran ir1 when vi=0 rise=1 from=6n
    meas tran ir7 when vi=0 rise=7 from=6n
    meas tran qr1 when vq=0 rise=1 from=$&ir1
    meas tran qr7 when vq=0 rise=7 from=$&ir1

    * ratios are 2 at an exact divide by two, and far from it where a measure failed
    let ratio_i = fclk*(ir7 - ir1)/6
    let ratio_q = fclk*(qr7 - qr1)/6
    let quad = 360*(qr1 - ir1)*fclk/2
    meas tran imax max vi from=6n to=$tp
    meas tran imin min vi from=6n to=$tp
    meas tran qmax max vq from=6n to=$tp
    meas tran qmin min vq from=6n to=$tp
    let swing_i = imax - imin
    let swing_q = qmax - qmin
    if $phase = 1
      if $step = 0
        set swing_ref = "$&swing_i"
      end
    end

    let ok = (abs(ratio_i - 2) lt 0.02) and (abs(ratio_q - 2) lt 0.02)
    let ok = ok and (abs(quad - 90) lt 10)
    let ok = ok and (swing_i ge 0.8*$swing_ref) and (swing_q ge 0.8*$swing_ref)
    let fghz = fclk*1e-9
    echo "point $&fghz GHz: ratio I $&ratio_i Q $&ratio_q, quadrature $&quad deg, swing I $&swing_i Q $&swing_q V, pass $&ok"

    if $phase = 1
      if ok
        set lo = "$&fclk"
        let next = $step + 1
        set step = "$&next"
        if $step = 12
          set done = 1
        end
      else
        set hi = "$&fclk"
        set phase = 2
        if $lo = 0
          set done = 1
        end
      end
    else
      if ok
        set lo = "$&fclk"
      else
        set hi = "$&fclk"
      end
      let next = $halvings + 1
      set halvings = "$&next"
      if $halvings = 2
        set done = 1
      end
    end
  end
end
let fmax_ghz = $lo*1e-9
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
