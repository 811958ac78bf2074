vco: every band over the control window after one start-up, Kvco step response, vctrl load and device stress
.include ../ip/vco.sp
.include ../ip/vref.sp
.include ../ip/bias.sp
.include ../ip/iqdiv.sp
.include ../ip/models/coil.sp
* KLU gives the same figures as the default solver to ten digits
.options method=trap klu

* TIMING
* The control section repeats these values (tstart, tpoint, tsettle, tstep, tcurve).
* Each point is read 10 ns after its change. After a vctrl step the frequency settles with a time
* constant of about 4 ns and is still up to 1 MHz off at 10 ns, so the points stay 14 ns long.
.param tstart=30n tpoint=14n tstep=40n tcurve=66n
.param sweep=1 band=0 vbase=0.85 vstep=0

* SUPPLIES
* separate sources so the oscillator's own current can be read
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
* The divider's bypass gates rest at the rails. Left to Newton from zero their stacked nodes hold
* the operating point past its iteration limit at ff and -40 C.
.nodeset v(xdiv.refn_m)={vdd} v(xdiv.refp)=0
* Each bit's switch nodes start where its drivers hold them, at vmid when off and at ground when on.
* In bands that mix on and off bits Newton otherwise fails at ff and at -40 C, and the gmin stepping
* that follows drives the varactors' cosh out of range.
.nodeset v(xdut.sw0p)={(1-(floor(band/1)-2*floor(band/2)))*vdd/2} v(xdut.sw0n)={(1-(floor(band/1)-2*floor(band/2)))*vdd/2} v(xdut.band0b)={(1-(floor(band/1)-2*floor(band/2)))*vdd/2}
.nodeset v(xdut.sw1p)={(1-(floor(band/2)-2*floor(band/4)))*vdd/2} v(xdut.sw1n)={(1-(floor(band/2)-2*floor(band/4)))*vdd/2} v(xdut.band1b)={(1-(floor(band/2)-2*floor(band/4)))*vdd/2}
.nodeset v(xdut.sw2p)={(1-(floor(band/4)-2*floor(band/8)))*vdd/2} v(xdut.sw2n)={(1-(floor(band/4)-2*floor(band/8)))*vdd/2} v(xdut.band2b)={(1-(floor(band/4)-2*floor(band/8)))*vdd/2}
.nodeset v(xdut.sw3p)={(1-(floor(band/8)-2*floor(band/16)))*vdd/2} v(xdut.sw3n)={(1-(floor(band/8)-2*floor(band/16)))*vdd/2} v(xdut.band3b)={(1-(floor(band/8)-2*floor(band/16)))*vdd/2}

* CONTROL VOLTAGE
* Driven stiffly. In the sweep each band visits 0.40, 0.85 and 1.30 V, in reverse order in odd
* bands so that a band change never moves vctrl. In the other runs vctrl holds vbase and steps
* by vstep, then visits 0.65 and 1.05 V.
vctl_sweep vctrl vmidctl pwl(0 {0.40*sweep} {tstart+tpoint} {0.40*sweep}
+ {tstart+tpoint+1n} {0.85*sweep} {tstart+2*tpoint} {0.85*sweep}
+ {tstart+2*tpoint+1n} {1.30*sweep} {tstart+4*tpoint} {1.30*sweep}
+ {tstart+4*tpoint+1n} {0.85*sweep} {tstart+5*tpoint} {0.85*sweep}
+ {tstart+5*tpoint+1n} {0.40*sweep} {tstart+7*tpoint} {0.40*sweep}) r={tstart+tpoint}
vctl_hold vmidctl vss pwl(0 {vbase*(1-sweep)} {tstep} {vbase*(1-sweep)}
+ {tstep+20p} {(vbase+vstep)*(1-sweep)} {tcurve} {(vbase+vstep)*(1-sweep)}
+ {tcurve+1n} {0.65*(1-sweep)} {tcurve+tpoint} {0.65*(1-sweep)}
+ {tcurve+tpoint+1n} {1.05*(1-sweep)})

* BAND BITS
* In the sweep the bits count up one band every three points from tstart, otherwise they hold band.
ven en 0 {vdd}
vband0 band0 0 pulse({vdd*(band-2*floor(band/2))} {vdd*(sweep+(1-sweep)*(band-2*floor(band/2)))}
+ {tstart+3*tpoint} 100p 100p {3*tpoint-100p} {6*tpoint})
vband1 band1 0 pulse({vdd*(floor(band/2)-2*floor(band/4))} {vdd*(sweep+(1-sweep)*(floor(band/2)-2*floor(band/4)))}
+ {tstart+6*tpoint} 100p 100p {6*tpoint-100p} {12*tpoint})
vband2 band2 0 pulse({vdd*(floor(band/4)-2*floor(band/8))} {vdd*(sweep+(1-sweep)*(floor(band/4)-2*floor(band/8)))}
+ {tstart+12*tpoint} 100p 100p {12*tpoint-100p} {24*tpoint})
vband3 band3 0 pulse({vdd*floor(band/8)} {vdd*(sweep+(1-sweep)*floor(band/8))}
+ {tstart+24*tpoint} 100p 100p {24*tpoint-100p} {48*tpoint})

* DIVIDER
* the CML divider in run mode, mid trim codes, outputs loaded as by its converters
xdiv outp outn 0 0 divip divin divqp divqn 0 0 vddload 0 0 vddload vddload vddload 0 iqdiv
cload_ip divip 0 20f
cload_in divin 0 20f
cload_qp divqp 0 20f
cload_qn divqn 0 20f
cw_divp outp 0 10f
cw_divn outn 0 10f

* START-UP KICK
ikick outp outn pulse(0 1m 10p 10p 10p 50p 1)

.control
set num_threads=1
set numdgt=10
let tstart = 30e-9
let tpoint = 14e-9
let tsettle = 10e-9
let tstep = 40e-9
let tcurve = 66e-9

* DEVICES FOR THE STRESS CHECK
* name, kit model, then the drain, gate, source and body nets as the bench sees them
* (c0, c1 and body for a varactor)
set dname = ( xpair_p xpair_n xtail xref xbiascap xbiasoff xenable xrefup xiref xirefoff xsink_amp xsink_det xsink_rep xdet_p xdet_n xrep xamp_src xamp_tail xamp_srcoff xamp_set xamp_rep xeninv_p xeninv_n xvar_p xvar_n xfixed_p xfixed_n xmid_sw xmid_set xmid_clr xband0_sw xband0_ip xband0_in xband0_im xband0_np xband0_nn xband0_gp xband0_gn xband1_sw xband1_ip xband1_in xband1_im xband1_np xband1_nn xband1_gp xband1_gn xband2_sw xband2_ip xband2_in xband2_im xband2_np xband2_nn xband2_gp xband2_gn xband3_sw xband3_ip xband3_in xband3_im xband3_np xband3_nn xband3_gp xband3_gn )
set dmodel = ( nfet_g5v0d10v5 nfet_g5v0d10v5 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8_lvt pfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_g5v0d10v5 nfet_g5v0d10v5 nfet_g5v0d10v5 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8 nfet_01v8 cap_var_lvt cap_var_lvt nfet_g5v0d10v5 nfet_g5v0d10v5 nfet_01v8_lvt pfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_lvt nfet_01v8 nfet_01v8_lvt pfet_01v8 nfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_lvt nfet_01v8 nfet_01v8_lvt pfet_01v8 nfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_lvt nfet_01v8 nfet_01v8_lvt pfet_01v8 nfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_lvt nfet_01v8 nfet_01v8_lvt pfet_01v8 nfet_01v8 pfet_01v8 nfet_01v8 )
set dd = ( outp outn xdut.tail xdut.bias vss xdut.bias iref iref xdut.refgate xdut.refgate xdut.psrc xdut.peakset xdut.replica vddosc vddosc vddosc xdut.psrc xdut.ampcs xdut.psrc xdut.bias vss xdut.enb xdut.enb xdut.gatep xdut.gaten vss vss xdut.vmid xdut.vmid xdut.vmidb xdut.sw0p xdut.band0b xdut.band0b xdut.band0b xdut.band0n xdut.band0n xdut.gate0 xdut.gate0 xdut.sw1p xdut.band1b xdut.band1b xdut.band1b xdut.band1n xdut.band1n xdut.gate1 xdut.gate1 xdut.sw2p xdut.band2b xdut.band2b xdut.band2b xdut.band2n xdut.band2n xdut.gate2 xdut.gate2 xdut.sw3p xdut.band3b xdut.band3b xdut.band3b xdut.band3n xdut.band3n xdut.gate3 xdut.gate3 )
set dg = ( outn outp xdut.bias xdut.bias xdut.bias xdut.enb en en xdut.refgate xdut.enb xdut.refgate xdut.refgate xdut.refgate outp outn vddosc xdut.psrc xdut.psrc en xdut.peakset xdut.replica en en vctrl vctrl outp outn en en xdut.enb xdut.gate0 xdut.band0i xdut.band0i xdut.band0n xdut.band0i xdut.band0i xdut.band0n xdut.band0n xdut.gate1 xdut.band1i xdut.band1i xdut.band1n xdut.band1i xdut.band1i xdut.band1n xdut.band1n xdut.gate2 xdut.band2i xdut.band2i xdut.band2n xdut.band2i xdut.band2i xdut.band2n xdut.band2n xdut.gate3 xdut.band3i xdut.band3i xdut.band3n xdut.band3i xdut.band3i xdut.band3n xdut.band3n )
set ds = ( xdut.tail xdut.tail vss vss vss vss xdut.refgate vddosc vss vss vss vss vss xdut.peak xdut.peak xdut.replica vddosc vddosc vddosc xdut.ampcs xdut.ampcs vddosc vss vss vss vss vss xdut.vmidb vddosc vss xdut.sw0n xdut.vmid vss xdut.vmid vddosc vss vddosc xdut.slow0 xdut.sw1n xdut.vmid vss xdut.vmid vddosc vss vddosc xdut.slow1 xdut.sw2n xdut.vmid vss xdut.vmid vddosc vss vddosc xdut.slow2 xdut.sw3n xdut.vmid vss xdut.vmid vddosc vss vddosc xdut.slow3 )
set db = ( vss vss vss vss vss vss vss vddosc vss vss vss vss vss vss vss vss vddosc vddosc vddosc vddosc vddosc vddosc vss vss vss vss vss vss vddosc vss vss vddosc vss vss vddosc vss vddosc vss vss vddosc vss vss vddosc vss vddosc vss vss vddosc vss vss vddosc vss vddosc vss vss vddosc vss vss vddosc vss vddosc vss )
set bname = ( xvbp xvbd xvboff xvtail xvin_ref xvin_fb xvld_d xvld_o xvcap )
set bmodel = ( pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8 )
set bd = ( xbias.vbn xbias.vbn xbias.vbn xbias.vtails xbias.vmir xbias.vbuf xbias.vmir xbias.vbuf vss )
set bg = ( xbias.tailg xbias.vbn pd xbias.vbn xbias.vbg xbias.vbuf xbias.vmir xbias.vmir vvar )
set bs = ( vddbias vss vss vss xbias.vtails xbias.vtails vddbias vddbias vss )
set bb = ( vddbias vss vss vss vss vss vddbias vddbias vss )

save outp outn vctrl vvar iref en band0 band1 band2 band3 vddosc vddbias vss pd i(vtank)
save xdut.tail xdut.bias xdut.vmidb xdut.enb xdut.refgate xdut.ampcs xdut.psrc xdut.peakset xdut.replica xdut.peak
save xdut.sw0p xdut.sw0n xdut.sw1p xdut.sw1n xdut.sw2p xdut.sw2n xdut.sw3p xdut.sw3n
save xdut.band0b xdut.band1b xdut.band2b xdut.band3b xdut.vmid xdut.gatep xdut.gaten
save xdut.band0i xdut.band1i xdut.band2i xdut.band3i xdut.gate0 xdut.slow0 xdut.band0n xdut.gate1 xdut.slow1 xdut.band1n xdut.gate2 xdut.slow2 xdut.band2n xdut.gate3 xdut.slow3 xdut.band3n
save xbias.vbn xbias.tailg xbias.vtails xbias.vmir xbias.vbuf xbias.vbg

* SWEEP OF EVERY BAND
set codes = ( b00 b01 b02 b03 b04 b05 b06 b07 b08 b09 b10 b11 b12 b13 b14 b15 )
set tags = ( v040 v085 v130 )
tran 4p 704n 0 4p
let best = 0
let bestdiff = 1e12
let b = 0
while b < 16
  let j = 0
  while j < 3
    let ts = tstart + (3*b + j)*tpoint + tsettle
    let te = ts + 3.5e-9
    meas tran ta when v(outp)=v(outn) rise=1 td=$&ts
    meas tran tb when v(outp)=v(outn) rise=13 td=$&ts
    meas tran vpk max v(outp) from=$&ts to=$&te
    meas tran vav avg v(outp) from=$&ts to=$&te
    meas tran isup avg i(vtank) from=$&ts to=$&te
    let freq = 12/(tb - ta)
    let swing = vpk - vav
    let position = j + 1
    if b % 2 = 1
      let position = 3 - j
    end
    let bi = b + 1
    set code = $codes[$&bi]
    set tag = $tags[$&position]
    echo "f_{$code}_{$tag} = $&freq"
    echo "swing_{$code}_{$tag} = $&swing"
    echo "idd_{$code}_{$tag} = $&isup"
    if position = 2
      let diff = abs(freq - 4.8e9)
      if diff < bestdiff
        let bestdiff = diff
        let best = b
      end
    end
    let j = j + 1
  end
  let b = b + 1
end
echo "sweep_band_nearest = $&best"
set bestband = "$&best"

* STRESS OVER THE WHOLE SWEEP
* Every pair of terminals of every device, its largest and smallest value over the run.
let count = $#dname
let i = 1
while i <= count
  set n = $dname[$&i]
  set m = $dmodel[$&i]
  set d = $dd[$&i]
  set g = $dg[$&i]
  set s = $ds[$&i]
  set k = $db[$&i]
  let p = v($g) - v($s)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xdut.$n $m $d $g $s $k gs $&hi $&lo"
  let p = v($g) - v($d)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xdut.$n $m $d $g $s $k gd $&hi $&lo"
  let p = v($d) - v($s)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xdut.$n $m $d $g $s $k ds $&hi $&lo"
  let p = v($k) - v($s)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xdut.$n $m $d $g $s $k bs $&hi $&lo"
  let p = v($k) - v($d)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xdut.$n $m $d $g $s $k bd $&hi $&lo"
  let i = i + 1
end
let count = $#bname
let i = 1
while i <= count
  set n = $bname[$&i]
  set m = $bmodel[$&i]
  set d = $bd[$&i]
  set g = $bg[$&i]
  set s = $bs[$&i]
  set k = $bb[$&i]
  let p = v($g) - v($s)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xbias.$n $m $d $g $s $k gs $&hi $&lo"
  let p = v($g) - v($d)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xbias.$n $m $d $g $s $k gd $&hi $&lo"
  let p = v($d) - v($s)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xbias.$n $m $d $g $s $k ds $&hi $&lo"
  let p = v($k) - v($s)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xbias.$n $m $d $g $s $k bs $&hi $&lo"
  let p = v($k) - v($d)
  let hi = vecmax(p)
  let lo = vecmin(p)
  echo "stress xbias.$n $m $d $g $s $k bd $&hi $&lo"
  let i = i + 1
end
destroy all

* STEP RESPONSE IN THE BAND NEAREST 4.8 GHZ
* Three runs of equal length from the same start: held at 0.85 V, held at 0.87 V, and stepped
* from 0.85 to 0.87 V at tstep. Each is timed over 96 cycles from 5 ns after tstep, so the
* start-up drift is the same in all three and cancels in the differences. The swing is read over
* the same cycles, because a run whose tank has not started gives no Kvco.
* The vctrl load comes from the stepped run alone, so its charge before the step must be read
* after the start-up. With the step at 35 ns it read 2.3 % high at ss.
alterparam sweep = 0
alterparam band = $bestband
alterparam vbase = 0.85
alterparam vstep = 0
reset
save outp outn i(vtank) i(vctl_hold)
tran 4p 66n 0 4p
let tw = tstep + 5e-9
meas tran ta when v(outp)=v(outn) rise=1 td=$&tw
meas tran tb when v(outp)=v(outn) rise=97 td=$&tw
let f_held_085 = 96/(tb - ta)
let te = tw + 20e-9
meas tran vpk max v(outp) from=$&tw to=$&te
meas tran vav avg v(outp) from=$&tw to=$&te
let swing_held_085 = vpk - vav
print swing_held_085
echo "step_band = $bestband"
print f_held_085
destroy all

alterparam vbase = 0.87
reset
save outp outn i(vtank) i(vctl_hold)
tran 4p 66n 0 4p
let tw = tstep + 5e-9
meas tran ta when v(outp)=v(outn) rise=1 td=$&tw
meas tran tb when v(outp)=v(outn) rise=97 td=$&tw
let f_held_087 = 96/(tb - ta)
let te = tw + 20e-9
meas tran vpk max v(outp) from=$&tw to=$&te
meas tran vav avg v(outp) from=$&tw to=$&te
let swing_held_087 = vpk - vav
print swing_held_087
print f_held_087
destroy all

alterparam vbase = 0.85
alterparam vstep = 0.02
reset
save outp outn i(vtank) i(vctl_hold)
tran 4p 94n 0 4p
let tw = tstep + 5e-9
meas tran ta when v(outp)=v(outn) rise=1 td=$&tw
meas tran tb when v(outp)=v(outn) rise=97 td=$&tw
let f_stepped_087 = 96/(tb - ta)
let te = tw + 20e-9
meas tran vpk max v(outp) from=$&tw to=$&te
meas tran vav avg v(outp) from=$&tw to=$&te
let swing_stepped_087 = vpk - vav
print swing_stepped_087
print f_stepped_087

* charge drawn from vctrl, averaged over many cycles on either side of the step
let charge = integ(i(vctl_hold))
let qa = tstep - 10e-9
let qb = tstep - 1e-9
let qc = tstep + 15e-9
let qd = tstep + 25e-9
meas tran qbefore avg charge from=$&qa to=$&qb
meas tran qafter avg charge from=$&qc to=$&qd
let vctrl_charge_before = qbefore
let vctrl_charge_after = qafter
print vctrl_charge_before
print vctrl_charge_after

* tuning curve points between those of the sweep
let ts = tcurve + tsettle
meas tran ta when v(outp)=v(outn) rise=1 td=$&ts
meas tran tb when v(outp)=v(outn) rise=13 td=$&ts
let freq = 12/(tb - ta)
echo "curve_v065 = $&freq"
let ts = tcurve + tpoint + tsettle
meas tran ta when v(outp)=v(outn) rise=1 td=$&ts
meas tran tb when v(outp)=v(outn) rise=13 td=$&ts
let freq = 12/(tb - ta)
echo "curve_v105 = $&freq"
destroy all

* POWER-DOWN
alter ven dc = 0
op
let ioff = -i(vtank)*1e6
echo "idd_off_ua = $&ioff"
.endc

.end
