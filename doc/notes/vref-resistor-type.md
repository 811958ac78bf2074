# Reference: high_po resistors in the bandgap and the OTA tail bias

The bandgap's six resistors and the tail bias resistor of the bias block's OTA were the kit's
xhigh_po. Its body is a voltage-dependent expression, so ngspice evaluates it as a behavioural
source at every iteration, at several times the cost of a MOSFET. None of these seven resistors
has to match the filter's R, so we moved them to high_po, a plain linear resistor. The set
resistor units (`xrset1` to `xrset8`) and the trim segments stay as they were, because Icp R
depends on their being the filter's own type.

## Sizing

Every new resistor has the old one's resistance at 27 C and tt, heads included, so the ratios
that set vout and its slope are kept. The lengths follow from the kit's model:

- xhigh_po: two heads of 188.2/(weff + 1.41) ohm and a body of 2000 ohm/sq over
  l - 0.059 um, with weff = w - 0.056 um (less a crowding term below 0.69 um).
- high_po: one head of 345.8/(weff + 0.156) ohm and a body of 325 ohm/sq over l + 0.247 um,
  with weff = w - 0.001 um (less the same crowding term). The body has tc1 = 0.514e-3 and
  tc2 = 1.22e-6 about 30 C, so at 27 C it is 0.15 % below its nominal value. The head has no
  temperature coefficient.

A single resistor of each kind, simulated at tt, gave the computed values within 0.1 %.

| Device | Old | New | R at 27 C, tt (kohm) |
|---|---|---|---|
| xrda, xrdb (drop) | xhigh_po_1p41, l = 44.5 | high_po_0p69, l = 138.55 | 65.78 |
| xr1 | xhigh_po_1p41, l = 11.4 | high_po_0p69, l = 34.74 | 16.89 |
| xr2a | xhigh_po_1p41, l = 127.3 | high_po_0p69, l = 398.23 | 188.08 |
| xr2b | xhigh_po_1p41, l = 117.2 | high_po_0p69, l = 366.56 | 173.17 |
| xr3 (output) | xhigh_po_1p41, l = 42.2 | high_po_0p69, l = 131.34 | 62.38 |
| xrtail (bias) | xhigh_po_0p35, l = 40 | high_po_0p35, l = 295.36 | 294.8 |

At the same width a high_po resistor is about six times as long. We use 0.69 um for the
bandgap, where the kit's mismatch figure (2.06 % um against 4.64 % um for xhigh_po) still gives
each resistor two to three times less random error than before (xr1 0.42 % against 1.15 %,
one sigma), well below the 0.8 % that 1 mV of OTA offset gives. At 1.41 um the area would be
four times larger for an error that the OTA's offset hides. The heads are a larger share at
this width (0.41 kohm, 2.4 % of xr1), and because they have no temperature coefficient R3/R1
moves by about 0.1 % at 125 C, about 0.3 mV of vout. The tail bias needs no matching and stays
0.35 um wide, like the bias ladder.

The drawn body area (w times l) is 834 um2 for the bandgap against 546 um2 before, and 103 um2
for the tail bias against 14 um2, 377 um2 more in all. In layout the long resistors are folded
into series segments, each with its own heads, so their lengths are to be computed again then.
The substrate capacitance of the bandgap's resistors rises from about 57 fF to 89 fF in all.

## Temperature

The ratio-set voltages do not move: the branch current times R, the drop across xr3 and the
buffer's input. The currents now follow 1/R of high_po, so the core current, iout and the OTA
tail bias fall by about 6 % from 27 to 125 C and rise by about 3 % at -40 C, where they were
flat within 1 %. vout gains a little slope because Q3's Vbe now sits at a current that falls
when hot. The figures below are from copies of the deck that `signoff sim signoff/clavenn.toml
vref --corner C` writes, with only the temperature changed (4be58ea for xhigh_po, 4f3f3a7 for
high_po, schematic, not kept).

| Corner, from the block alone | vout at -40 / 27 / 125 C (V) | Slope (mV/K) | iout at -40 / 27 / 125 C (uA) |
|---|---|---|---|
| tt, xhigh_po | 1.2649 / 1.1431 / 0.9462 | -1.932 | 37.72 / 37.73 / 37.40 |
| tt, high_po | 1.2658 / 1.1433 / 0.9434 | -1.954 | 38.81 / 37.73 / 35.19 |
| ss, xhigh_po | 1.2665 / 1.1446 / 0.9478 | -1.932 | 32.97 / 32.93 / 32.62 |
| ss, high_po | 1.2682 / 1.1456 / 0.9463 | -1.951 | 34.83 / 33.80 / 31.51 |
| ff, xhigh_po | 1.2633 / 1.1416 / 0.9433 | -1.940 | 44.17 / 44.24 / 43.77 |
| ff, high_po | 1.2637 / 1.1410 / 0.9396 | -1.964 | 44.60 / 43.39 / 40.38 |

vvar, from the operating point of a scratch deck of the bias block at each corner's devices and
supply (iosc into a copy of the oscillator's reference diode, ibias into a pfet diode, the same
deck at 4be58ea and 4f3f3a7, not kept), now falls 1 % further over the range at every corner, which is toward what the tank needs
(the note on the varactor bias's temperature slope):

| Corner | vvar at -40 / 27 / 125 C, xhigh_po (V) | high_po (V) | Change, old / new (V) |
|---|---|---|---|
| tt | 1.2292 / 1.1259 / 0.9574 | 1.2298 / 1.1260 / 0.9554 | -0.272 / -0.274 |
| ss | 1.2286 / 1.1220 / 0.9483 | 1.2299 / 1.1229 / 0.9470 | -0.280 / -0.283 |
| ff | 1.2334 / 1.1341 / 0.9702 | 1.2337 / 1.1339 / 0.9679 | -0.263 / -0.266 |

On silicon the xhigh_po body has about -2.5e-3 /K (the kit's file gives its body model a tc1,
which ngspice drops for the behavioural body), so the old iout would have risen by about a
quarter from 27 to 125 C. high_po's coefficient is five times smaller and of the other sign.

The oscillator's swing set voltage is iout times the set resistor. With that resistor of the
same type the coefficient cancels there. Otherwise the set drop follows iout over temperature.

## Results

Schematic with wire loads. Old is the sign-off run of 6c3be57 (run L in the project's
description), whose ip/vref.sp and ip/bias.sp are those of 4be58ea; new is commit 4f3f3a7,
`signoff sim signoff/clavenn.toml vref|pdcur|pump|drift --corner C`. Each corner runs at its
own temperature (tt 27 C, ss 125 C, ff -40 C).

| vref figure | tt old / new | ss old / new | ff old / new | Limit |
|---|---|---|---|---|
| vout (V) | 1.1431 / 1.1433 | 0.9478 / 0.9463 | 1.2633 / 1.2637 | |
| iout (uA) | 37.73 / 37.73 | 32.62 / 31.51 | 44.17 / 44.60 | |
| vout change for +/-90 mV (mV) | 0.141 / 0.141 | 0.035 / 0.036 | 0.117 / 0.119 | 3 |
| iout change for +/-90 mV (%) | 0.102 / 0.102 | 0.039 / 0.037 | 0.115 / 0.116 | 1 |
| start-up from pd (ns) | 337.0 / 337.6 | 466.9 / 475.2 | 260.2 / 258.9 | 1000 |
| ok from pd (ns) | 524.0 / 522.3 | 732.8 / 751.9 | 355.7 / 351.3 | 1000 |
| vout error when ok rises (%) | 0.0037 / 0.0038 | 0.0040 / 0.0036 | 0.0137 / 0.0147 | 2 |
| iout error when ok rises (%) | 0.018 / 0.033 | 0.003 / 0.009 | 0.019 / 0.028 | 2 |
| ok in power-down (V) | 6.2e-7 / 6.2e-7 | 1.9e-5 / 1.9e-5 | 6.7e-8 / 6.7e-8 | 0.1 |
| vout peak at start-up (V) | 1.525 / 1.533 | 1.217 / 1.228 | 1.723 / 1.727 | |
| power (uW) | 150.0 / 150.0 | 119.0 / 115.2 | 185.0 / 186.8 | |

Every vref row is met at the three corners. iout at ss falls 3.4 % because high_po's slow
corner (+13.8 %) and its coefficient at 125 C add up to 19 % over tt, against xhigh_po's 15 %.
At ff the two nearly cancel (-15.8 % against -15 %).

| Bench | Figure | Old | New |
|---|---|---|---|
| pdcur | pd_current_ua, tt / ss / ff | 9.302 / 12.787 / 9.541 | 9.302 / 12.787 / 9.541 |
| pump, tt | charge_gain_min | 0.9559 | 0.9567 |
| pump, tt | code_settle_ns | 58.31 | 58.31 |
| pump, tt | Icp at codes 0 / 17 / 31 (uA) | 161.81 / 458.25 / 694.62 | 161.81 / 458.25 / 694.62 |
| drift, tt | drift_margin_v | 0.418 | 0.385 |
| drift, ss | drift_margin_v | 0.150 | 0.375 |

pdcur holds the bias block in power-down, so its figures do not change. The pump's current is
set by the ladder and the set resistors, so its DC figures are the same to five digits. Its
charge gains move by up to 1.4 % (code 0 at 30 ps), which we did not trace further. The
minimum, at code 31 and 600 ps, is 0.9567 against 0.9559.

The drift bench's margin falls from 0.418 to 0.385 V at tt, still well inside its row. Band 7
is chosen at every extreme as before, but the lock voltage now moves from cold to hot by -47 mV
at 1.71 V to 1.89 V and by -70 mV at 1.89 V to 1.71 V, against +14 and -15 mV. Most of it comes
from iosc, which now falls when hot, and with it the oscillator's swing set drop (iosc through an
xhigh_po resistor). With that set resistor made a high_po of the same resistance in a scratch
copy of this tree (`xrset`, high_po_0p35, l = 17.35, not committed) the same bench reads -8 and
-36 mV and a margin of 0.404 V. The 21 mV still left hot and low was not split further. iosc
also sets the oscillator's other reference currents (the amplitude loop's ceiling among them),
and vvar is 2 mV lower when hot.

At ss the margin grows from 0.150 to 0.375 V. A part calibrated cold and at 1.89 V now picks
band 7 (0.792 V) in place of band 8 (0.986 V), whose tuning flattens above 1 V and needed 1.15 V
hot and low. That choice lay one count from a tie before (the note on the drift after
calibration with the bandgap), so the gain is mostly which side of the tie the part falls on.
Band 7 then moves by -4 and -17 mV from cold to hot.

| drift at tt, band 7 | cold 1.71 V to hot 1.89 V | cold 1.89 V to hot 1.71 V | Margin (V) |
|---|---|---|---|
| xhigh_po (run L) | 0.8319 to 0.8462 | 0.8331 to 0.8184 | 0.418 |
| high_po | 0.8521 to 0.8050 | 0.8550 to 0.7849 | 0.385 |
| high_po, and the oscillator's set resistor high_po | 0.8389 to 0.8305 | 0.8404 to 0.8045 | 0.404 |

The nodesets in both blocks were checked with the same scratch deck at tt, ss and ff and at
-40, 27 and 125 C. No node moved by more than 17 mV from its old value (tailg and pgate at ff
and 125 C). As before, rs4 and rmid sit about 0.09 and 0.04 V above their start values at trim
code 16. The operating point needs the same help as before:
Newton alone converges at 27 and 125 C, and at -40 C both the old and the new block need gmin
stepping (195 against 322 iterations at ff, 315 against 243 at ss, 189 against 196 at tt).

## CPU

CPU seconds (user and system, `/usr/bin/time -v` around `signoff sim`), old and new run side by
side on this shared machine, the old from an export of 4be58ea. The vref runs are mostly
ngspice's start and vary by a second from run to run.

| Run | Old | New |
|---|---|---|
| vref tt / ss / ff | 4.2 / 3.2 / 3.3 | 2.7 / 3.3 / 2.3 |
| pdcur tt | 18.8 | 12.7 |
| pdcur ss / ff | | 11.6 / 15.6 |
| pump tt | 124.8 | 121.9 |
| drift tt | 281.0 | 254.9 |
| drift ss | | 239.4 |
