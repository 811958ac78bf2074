vref: vout and iout against a 90 mV supply step, start-up and ready flag from power-down, start from a low state, power

* SUPPLIES
* The block's own supply steps 90 mV down at 3 us and 90 mV up at 5 us, each ramp 100 ns long.
vsup vs 0 {vdd}
vstep vdut vs pwl(0 0 3u 0 3.1u -0.09 5u -0.09 5.2u 0.09)
vlogic vlogic 0 {vdd}

* POWER-DOWN
* pd falls at 100 ns through a kit buffer.
vpd pdsrc 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
rpd pdsrc pda 100
xpd pda 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut pd vout iout ok vdut 0 vref

* LOADS
* vout drives the gate of the varactor bias follower's input device and 60 fF of wire. iout
* feeds the oscillator's reference diode through a 100 ohm sense resistor, which also keeps
* the trapezoidal ringing of the line's capacitance out of the current reading.
.subckt vref_load vout iout il
xfol 0 vout 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
cw_vvar vout 0 60f
rsense iout il 100
xiref il il 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
cw_iref iout 0 40f
.ends vref_load
xload vout iout il vref_load
* ok goes to the sequencer's synchroniser through the top's wiring.
xokload ok 0 0 vlogic vlogic okl sky130_fd_sc_hd__buf_1
cw_ok ok 0 10f

* LOW START
* A second copy on its own supply starts with both PNPs off (a at 0.24 V), a state the core can
* rest in at ss, -40 C and 1.71 V without its start-up, and must reach the same output.
vsup2 vs2 0 {vdd}
xlow 0 vout2 iout2 ok2 vs2 0 vref
xload2 vout2 iout2 il2 vref_load
.ic v(xlow.pgate)={vdd-0.704} v(xlow.st)=0.09 v(xlow.a)=0.24 v(xlow.b)=0.22 v(xlow.obias)=0.63

.options method=trap

.control
tran 1n 7u
let iout = (v(iout) - v(il))/100

* LEVELS at the corner's supply, 90 mV below and 90 mV above
meas tran vsupply avg v(vs) from=2.8u to=3u
meas tran v0 avg v(vout) from=2.8u to=3u
meas tran vlo avg v(vout) from=4.8u to=5u
meas tran vhi avg v(vout) from=6.8u to=7u
meas tran i0 avg iout from=2.8u to=3u
meas tran ilo avg iout from=4.8u to=5u
meas tran ihi avg iout from=6.8u to=7u
let vout_v = v0
let iout_ua = i0*1e6
echo "vout_v = $&vout_v"
echo "iout_ua = $&iout_ua"

* SUPPLY SENSITIVITY, worst of the two steps
let dvlo = abs(vlo - v0)*1e3
let dvhi = abs(vhi - v0)*1e3
let vout_supply_mv = (dvlo + dvhi + abs(dvlo - dvhi))/2
let dilo = abs(ilo - i0)/i0*100
let dihi = abs(ihi - i0)/i0*100
let iout_supply_pct = (dilo + dihi + abs(dilo - dihi))/2
echo "vout_low_mv = $&dvlo"
echo "vout_high_mv = $&dvhi"
echo "vout_supply_mv = $&vout_supply_mv"
echo "iout_supply_pct = $&iout_supply_pct"

* START-UP from pd falling: last time vout leaves 3 mV or iout leaves 1 % of its final value
meas tran tpd when v(pd)=0.9 fall=1
let window = time lt 2.8u
let verr = window*abs(v(vout) - v0)
let ierr = window*abs(iout - i0)/i0
meas tran tv when verr=3m fall=last
meas tran ti when ierr=0.01 fall=last
let startup_v_ns = (tv - tpd)*1e9
let startup_i_ns = (ti - tpd)*1e9
let startup_ns = (startup_v_ns + startup_i_ns + abs(startup_v_ns - startup_i_ns))/2
echo "startup_v_ns = $&startup_v_ns"
echo "startup_i_ns = $&startup_i_ns"
echo "startup_ns = $&startup_ns"
meas tran vout_peak_v max v(vout) from=100n to=2.8u

* READY FLAG: pd falling to ok crossing half the supply, and both outputs' error at that moment
let okhalf = vsupply/2
meas tran tok when v(ok)=$&okhalf rise=1
let ok_ns = (tok - tpd)*1e9
meas tran vok find v(vout) at=$&tok
meas tran iok find iout at=$&tok
let ok_vout_err_pct = abs(vok - v0)/v0*100
let ok_iout_err_pct = abs(iok - i0)/i0*100
meas tran ok_pd_v max v(ok) from=20n to=100n
echo "ok_ns = $&ok_ns"
echo "ok_vout_err_pct = $&ok_vout_err_pct"
echo "ok_iout_err_pct = $&ok_iout_err_pct"

* ZERO STATE LEFT: both outputs above half their design values at the end of start-up
let started = (v0 gt 0.57) and (i0 gt 18.7e-6)
echo "started = $&started"

* LOW START: last time vout2 leaves 3 mV of the first copy's final value
let lowerr = window*abs(v(vout2) - v0)
meas tran tlow when lowerr=3m fall=last
let low_start_ns = tlow*1e9
echo "low_start_ns = $&low_start_ns"

* POWER with pd low, including the delivered current, and in power-down
meas tran isup avg i(vstep) from=2.8u to=3u
meas tran ipd avg i(vstep) from=20n to=90n
let power_uw = -isup*vsupply*1e6
let power_pd_uw = -ipd*vsupply*1e6
echo "power_uw = $&power_uw"
echo "power_pd_uw = $&power_pd_uw"
.endc
.end
