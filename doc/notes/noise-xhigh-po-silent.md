# The xhigh_po resistor is silent in .noise

The noise budget's lock deck (`model/noise.py`, `.noise` of the short-circuit current into vctrl
with the pump on and the filter released) read the filter's noise 6 times lower in jitter at ss
than at tt: 0.0035 ps against 0.021 ps (`signoff sim signoff/clavenn.toml noise --corner ss` and
`--corner tt` on the tree of commit f120ee4). R is nearly the same at both corners (6.19 and
7.06 kohm), so its thermal noise should have moved the figure by well under a factor of 2.

## Cause

The per-device contributions showed that the six xhigh_po units of R contributed only through their
end resistors (`rend`). The kit's `sky130_fd_pr__res_xhigh_po__base` models the body as a resistor
whose value depends on the voltage across it, which ngspice turns into a behavioural source, and a
behavioural source has no noise. At tt the trim code (13) puts high_po segments in series, whose
thermal noise `.noise` does see; at ss (code 0) every segment is shorted, so the filter read almost
nothing.

The same holds for every xhigh_po resistor in the design (the filter's R, the pump reference's
set resistor in `bias` and their replica in `rccal`).

## Fix

The budget adds the thermal noise of the units' bodies by hand, 4 k T R_body in series with C1,
with R_body = R / (1 + 0.0239 rtrim), the part of R that the trim does not add (the units' ends,
a few per cent of it, are counted twice, which errs high). The pump reference's set resistor is
left out: its noise moves the up and down currents together, and with both switches on in the
reset pulse the two cancel at vctrl.

| Filter jitter, 10 kHz to 75 MHz | tt | ss | ff |
|---|---|---|---|
| `.noise` alone (commit f120ee4) | 0.021 ps | 0.0035 ps | 0.027 ps |
| with the body noise added (commit b9981a0) | 0.044 ps | 0.034 ps | 0.041 ps |
