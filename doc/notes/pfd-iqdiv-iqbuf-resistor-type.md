# PFD, divider and iqbuf resistors: high_po in place of xhigh_po

The kit's xhigh_po resistor has a voltage-dependent body, and each one costs several MOSFET
evaluations an iteration. The PFD's window resistor, the divider's two gate bias resistors and
iqbuf's bias resistor are now high_po, a plain linear resistor. None of them is tied to the filter's
R, so the resistor type is free.

The high_po body is 325 ohm/sq against 2000, with one head of about 720 ohm at 0.35 um against
two of about 110. Lengths follow from the kit's model (`models_resistors.spice`), each checked
with a DC run of old and new resistor side by side at every corner (the sign-off's corner
headers, 50 mV across each resistor at 0.6 V, decks not kept).

| Device | Before | After | R at tt | Capacitance to substrate |
|---|---|---|---|---|
| pfd `xr_win` | xhigh_po_0p35, l = 5.2 | high_po_0p35, l = 34.15 | 38.1 k / 34.9 k | 0.21 / 1.25 fF |
| iqdiv `xrbp`, `xrbn` | xhigh_po_0p35, l = 5.5 | high_po_0p35, l = 39.58 | 40.3 k / 40.3 k | 0.22 / 1.44 fF |
| iqbuf `xrb` | xhigh_po_1p41, l = 16 | high_po_1p41, l = 101.6 | 23.7 k / 23.7 k | 2.6 / 15.5 fF |

The capacitance is the kit's cap_p2ps over the drawn area, split between the two ends.

## Spread over the corners

In ngspice xhigh_po moves with the resistor corner only. high_po also has tc1 = 0.514e-3 /K, and
its width follows the poly CD of the MOS corner, which matters at 0.35 um. From the DC runs, as a
fraction of the tt value:

| Resistor | ss (125 C) | ff (-40 C) |
|---|---|---|
| xhigh_po, 0.35 um | 1.149 | 0.850 |
| high_po, 0.35 um | 1.168 | 0.858 |
| xhigh_po, 1.41 um | 1.149 | 0.850 |
| high_po, 1.41 um | 1.198 | 0.835 |

## Phase window

The window is the rise of `win` through `xr_win`. Half of the new resistor's 1.25 fF sits on
`win`, beside the 1 um2 gate capacitor, and the other half on the drain of its pull-up. With
38.1 k the delay from `orb` falling to `winb` falling grew from 386 to 413 ps at tt, in a bare PFD
with 10 fF on each output and the feedback stopped (deck not kept). It is 385 ps at l = 34 and
394 ps at l = 35, so we took l = 34.15 (34.9 k), and the bench's window is unchanged at tt. At ss the
wider spread of high_po moves it one sweep step later, from 412.5 to 427.5 ps of phase error,
which still leaves 67.5 ps below the sweep's 495 ps end.

## Divider gate bias

The bias corner is set by 40 k against the 128 fF coupling capacitor and the clock pairs' gates.
The new resistor adds about 0.6 fF at the gate, which moves the 26 MHz corner by under 1 %, so its
resistance is unchanged.

## iqbuf bias

`xrb` now has the type of the pair's 1.9 k loads, so the pair's swing (tail current times load)
holds over the resistor corners and temperature. Its tail current no longer does: at ss the
resistor is 4 % higher than the xhigh_po was, and iqbuf's current and speed drop a little
(fmax one 0.1 GHz step lower). The extra 7.7 fF on nbias sits beside its 50 fF MIM and about
0.35 pF of tail gates (estimated), so the start-up after enable barely moves.

## Results

Schematic with wire loads. Before: sign-off run L (commit 6c3be57, whose pfd, iqdiv and iqbuf
netlists equal those of 4be58ea), figures read from each bench log. After:
`signoff sim signoff/clavenn.toml BENCH --corner C -j 1` on commit fb9a182.

| Row or figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| pfd_reset (ps) | 146.98 / 146.98 | 187.49 / 187.49 | 114.49 / 114.49 |
| pfd_pd_clear (uV) | 1.74 / 1.74 | 20.97 / 20.96 | 1.09 / 1.09 |
| pfd_pd_release | 0.999983 / 0.999983 | 0.999985 / 0.999985 | 0.999985 / 0.999985 |
| pfd_pwin_set | 0.999997 / 0.999997 | 0.999992 / 0.999996 | 0.999995 / 0.999994 |
| pfd_pwin_clear (uV) | 142.1 / 144.5 | 244.0 / 335.0 | 238.5 / 357.9 |
| pfd_pwin_cleared (uV) | 30.6 / 30.6 | 40.8 / 40.8 | 30.9 / 30.9 |
| window edge, both signs (ps) | 307.5 / 307.5 | 412.5 / 427.5 | 232.5 / 232.5 |
| UP to pwin, feedback stopped (ps) | 586.2 / 586.2 | 775.9 / 789.2 | 450.8 / 448.9 |
| iqdiv_fmax (GHz) | 8.9 / 8.9 | 7.4 / 7.4 | 9.2 / 9.2 |
| divider swing at 4.8 GHz, I (V) | 1.354 / 1.353 | 1.183 / 1.183 | 1.447 / 1.446 |
| divider quadrature at 4.8 GHz (deg) | 89.830 / 89.830 | 89.850 / 89.851 | 89.827 / 89.826 |
| iqbuf_fmax (GHz) | 8.0 / 8.0 | 6.0 / 5.9 | 8.8 / 8.8 |
| iqbuf worst duty at 4.8 GHz (%) | 52.50 / 52.50 | 55.87 / 56.44 | 51.27 / 51.17 |
| iqbuf supply current (mA) | 4.875 / 4.875 | 4.535 / 4.528 | 5.298 / 5.300 |
| byp_phase (deg) | 0.053 / 0.040 | 0.021 / 0.050 | 0.022 / 0.024 |
| byp_ratio | 4.00005 / 4.00000 | 4.00000 / 3.99990 | 4.00002 / 3.99990 |
| byp_duty (%) | 0.025 / 0.024 | 0.035 / 0.041 | 0.007 / 0.007 |

Every row is met at every corner. The bypass figures move by the bench's own scatter (its edges
fall between time points), since the divider's gate bias is grounded in bypass.

## CPU time

User CPU from `/usr/bin/time -v` around each command above (one thread, two runs at a time):

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| pfd | 294 | 292 | 288 |
| iqdiv_fmax | 107 | 62 | 84 |
| iqbuf_fmax | 143 | 76 | 171 |
| bypass | 84 | 80 | 92 |

The pfd bench at tt on 4be58ea, run beside the one on fb9a182, took 291 s against 294 s, with the
same figures as run L. Its decks hold many other xhigh_po resistors (each chain's bias block and
bandgap), so the window resistors replaced there (one a chain) save nothing measurable. The divider and
iqbuf benches were not run side by side with the old netlists. The saving is meant for the
whole-top decks, which carry every replaced resistor.
