Loop filter: held levels, hold settling, released leakage and element values
.include ../ip/lpf.sp

vsup vdd 0 {vdd}
vlo lo 0 0

* HOLD SEQUENCE
* hold1 hold0: 10 (0.85 V) from the start, 01 (0.65 V) at 0.3 us, 11 (1.05 V) at 1.3 us,
* 01 at 2.5 us, 10 at 3.7 us, released at 4.4 us. Both far steps get 1.2 us to settle.
vt0 t0 0 pwl(0 0 0.3u 0 0.3001u {vdd} 1.3u {vdd} 1.3001u {vdd} 3.7u {vdd} 3.7001u 0)
vt1 t1 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 1.3u 0 1.3001u {vdd} 2.5u {vdd} 2.5001u 0 3.7u 0 3.7001u {vdd} 4.4u {vdd} 4.4001u 0)
rt0 t0 t0a 50
rt1 t1 t1a 50
vbuf vbuf 0 {vdd}
xbt0 t0a 0 0 vbuf vbuf t0i sky130_fd_sc_hd__buf_4
xbt1 t1a 0 0 vbuf vbuf t1i sky130_fd_sc_hd__buf_4
xt vt t0i t1i 0 0 0 0 vdd vdd 0 lpf ; trim code 16
cvco vt 0 0.6p ; oscillator stand-in
ccp vt 0 0.3p ; pump output stand-in

* RELEASED, CONTROL VOLTAGE FORCED
vleak vr 0 dc 0.85 ac 1
rr0 lo r0 1k
rr1 lo r1 1k
xrel vr r0 r1 0 0 0 0 0 vdd 0 lpf

* RELEASED AT THE TOP TRIM CODE
vtop vq 0 dc 0.85 ac 1
xtop vq r0 r1 vdd vdd vdd vdd vdd vdd 0 lpf

.options method=trap

.control
* LEAKAGE
dc vleak 0.4 1.3 0.05
let leak = abs(i(vleak))*1e9
let leak_na = vecmax(leak)
echo "leak_na = $&leak_na"
set leak = "$&leak_na"

* ELEMENT VALUES
* This block's own load on vctrl is what is left at 100 MHz once the R C1 branch is removed. With
* that load taken out, R and C1 come from 1 MHz, near the loop's own frequencies. At 1 kHz the
* leakage of the released switches at 125 C already reads as 30 ohm of R.
ac dec 1 1k 100meg
let w = 2*pi*frequency
let y = -i(vleak)
let rhf = 1/real(y[5])
let clow = imag(y[0])/w[0]
let chigh = imag(y[5])/w[5]
let self = chigh - clow/(1 + (w[5]*rhf*clow)^2)
let yr = real(y[3])
let yi = imag(y[3]) - w[3]*self
let rval = yr/(yr^2 + yi^2)
let c1 = (yr^2 + yi^2)/(w[3]*yi)
let ytop = -i(vtop)
let tr = real(ytop[3])
let ti = imag(ytop[3]) - w[3]*self
let r31 = tr/(tr^2 + ti^2)
let r_kohm = rval*1e-3
let r31_kohm = r31*1e-3
let trim_range = r31/rval
let c1_pf = c1*1e12
let vctrl_self_pf = self*1e12
echo "r_kohm = $&r_kohm"
echo "r31_kohm = $&r31_kohm"
echo "trim_range = $&trim_range"
echo "c1_pf = $&c1_pf"
echo "vctrl_self_pf = $&vctrl_self_pf"
* nA over pF is mV/us
let leak_mv_per_us = $leak/(c1_pf + vctrl_self_pf)
echo "leak_mv_per_us = $&leak_mv_per_us"

* HOLD
tran 1n 4.6u
meas tran vsup find v(vdd) at=0.2u
meas tran low_end find v(vt) at=1.29u
meas tran up_final find v(vt) at=2.49u
meas tran down_final find v(vt) at=3.69u
meas tran mid_end find v(vt) at=4.39u
let hold_065_v = low_end
let hold_085_v = mid_end
let hold_105_v = up_final
echo "hold_065_v = $&hold_065_v"
echo "hold_085_v = $&hold_085_v"
echo "hold_105_v = $&hold_105_v"

* errors from 13/36, 17/36 and 21/36 of the supply
let err065 = 1e3*(hold_065_v - vsup*13/36)
let err085 = 1e3*(hold_085_v - vsup*17/36)
let err105 = 1e3*(hold_105_v - vsup*21/36)
echo "hold_065_err_mv = $&err065"
echo "hold_085_err_mv = $&err085"
echo "hold_105_err_mv = $&err105"
let e1 = abs(err065)
let e2 = abs(err085)
let e3 = abs(err105)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let hold_err_mv = (e12 + e3 + abs(e12 - e3))/2
echo "hold_err_mv = $&hold_err_mv"

* settling of each far step: last time the error leaves 2 mV within its window
let upwin = (time gt 1.3u) and (time lt 2.5u)
let downwin = (time gt 2.5u) and (time lt 3.7u)
let uperr = upwin*abs(v(vt) - up_final)
let downerr = downwin*abs(v(vt) - down_final)
meas tran up_settle when uperr=2m fall=last
meas tran down_settle when downerr=2m fall=last
let settle_up_ns = (up_settle - 1.3u)*1e9
let settle_down_ns = (down_settle - 2.5u)*1e9
let hold_settle_ns = (settle_up_ns + settle_down_ns + abs(settle_up_ns - settle_down_ns))/2
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "hold_settle_ns = $&hold_settle_ns"

* step on release
meas tran after find v(vt) at=4.6u
let release_step_mv = 1e3*(after - hold_085_v)
echo "release_step_mv = $&release_step_mv"
.endc
.end
