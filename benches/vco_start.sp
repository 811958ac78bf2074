vco_start: start-up from en in the lowest, a middle and the highest band, with the divider's load
.include ../ip/vco.sp
.include ../ip/vref.sp
.include ../ip/bias.sp
.include ../ip/iqdiv.sp
.include ../ip/models/coil.sp
* A gmin of 0.5 nS keeps the kit varactor's cosh in range at the band change at 125 C, where the
* start from a balanced tank otherwise stopped the run at ss and ff. With 0.1 nS the gmin stepping
* of the operating point at ss and -40 C drove the varactors out of range through vvar, with 0.3 nS
* ff at 125 C overflowed again, and with 1 nS the bandgap settled at ss and -40 C in a state with
* both PNPs off.
.options method=trap klu gmin=5e-10

.param band=0 ten=1n tend=61n

* SUPPLIES
vgnd vss 0 0
vtank vddosc 0 {vdd}
vload vddload 0 {vdd}
vbias vddbias 0 {vdd}
vpd pd 0 0

* OSCILLATOR, COIL AND BIAS
xcoil outp outn vddosc coil
xdut outp outn vctrl vvar iref band0 band1 band2 band3 en vddosc vss vco
xbias pd vss vss vss vss vss ibias vvar iref vref_ok vddbias vss bias
xibload ibias ibias vddbias vddbias sky130_fd_pr__pfet_01v8 w=5.68 l=0.15 nf=2 ad=0.82 as=1.65 pd=6.26 ps=12.5 ; pump's reference input
.nodeset v(vvar)={0.625*vdd}
* While en is low vmid is held at vdd and the divider below it is open. Without a start value there, in
* band 8 at ss and 125 C the operating point landed on a false root of the kit's xhigh_po voltage fit
* (26 V across bit 3's bias resistor). Each bit's switch nodes start where its drivers hold them, at
* vmid when off and at ground when on, since bands that mix on and off bits otherwise fail Newton.
.nodeset v(xdut.vmid)={vdd} v(xdut.vmidb)=0
.nodeset v(xdut.sw0p)={(1-(floor(band/1)-2*floor(band/2)))*vdd} v(xdut.sw0n)={(1-(floor(band/1)-2*floor(band/2)))*vdd} v(xdut.band0b)={(1-(floor(band/1)-2*floor(band/2)))*vdd}
.nodeset v(xdut.sw1p)={(1-(floor(band/2)-2*floor(band/4)))*vdd} v(xdut.sw1n)={(1-(floor(band/2)-2*floor(band/4)))*vdd} v(xdut.band1b)={(1-(floor(band/2)-2*floor(band/4)))*vdd}
.nodeset v(xdut.sw2p)={(1-(floor(band/4)-2*floor(band/8)))*vdd} v(xdut.sw2n)={(1-(floor(band/4)-2*floor(band/8)))*vdd} v(xdut.band2b)={(1-(floor(band/4)-2*floor(band/8)))*vdd}
.nodeset v(xdut.sw3p)={(1-(floor(band/8)-2*floor(band/16)))*vdd} v(xdut.sw3n)={(1-(floor(band/8)-2*floor(band/16)))*vdd} v(xdut.band3b)={(1-(floor(band/8)-2*floor(band/16)))*vdd}

* CONTROL AND BAND
vctl vctrl vss 0.85
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}

* DIVIDER
xdiv outp outn 0 0 divip divin divqp divqn 0 0 vddload 0 0 vddload vddload vddload 0 iqdiv
cload_ip divip 0 20f
cload_in divin 0 20f
cload_qp divqp 0 20f
cload_qn divqn 0 20f
cw_divp outp 0 10f
cw_divn outn 0 10f

* NOISE
* The tank is symmetric and would stay balanced. A kick of 50 aC every nanosecond, about the
* tank's thermal noise (kT/C is 75 uV on 0.75 pF), lets it start as from noise.
ikick outp outn pulse(0 10u 0 5p 5p 0 1n)

.control
set num_threads=1
set numdgt=10
let ten = 1e-9
let tend = 61e-9

* A start from noise-like kicks comes 15 to 35 ns after en, and the amplitude loop rings for
* about 20 ns after it, so the swing is read 57 to 60 ns after en.
* Each band from its own operating point with en low. The worst is carried in variables, because
* every run opens a new plot.
set bands = ( 0 8 15 )
set start_worst = 0
set swing_worst = 1e3
let k = 1
while k <= 3
  set b = $bands[$&k]
  alterparam band = $b
  reset
  save outp outn en i(vtank)
  tran 5p 61n 0 5p
  let ten = 1e-9
  let tend = 61e-9
  let ts = tend - 3e-9
  meas tran vpk max v(outp) from=$&ts to=$&tend
  meas tran vav avg v(outp) from=$&ts to=$&tend
  let swing = vpk - vav
  let level = vav + 0.9*swing
  let tcheck = ten + 50e-12
  meas tran t90 when v(outp)=$&level rise=1 td=$&tcheck
  let tstart = (t90 - tcheck)*1e9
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
  let k = k + 1
end
echo "start_ns = $start_worst"
echo "start_swing_v = $swing_worst"
.endc

.end
