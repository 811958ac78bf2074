# Oscillator preset: pre-charged start and halted decks

The preset (`benches/preset.py`) runs the oscillator harness (coil, oscillator, bias, CML divider
with its converters' input load) in two decks at 4 ps steps. The search deck runs the calibration's
binary band search at 0.85 V inside one transient, and the curve deck reads the chosen band's
tuning curve. The settling bench also needs the step response and the vctrl load, so its curve
deck adds the 20 mV step, the ramp and the 0.40 V level. The lock and cycles benches need only the
band, the pump code and the lock voltage, so their curve deck stops after 0.65 V. Every bench now
runs its own preset (the note on the shared preset).

## Start near the amplitude

The old decks kicked the tank with 0.15 V a side. In the operating point that voltage sits across
the coil's series loss (2.26 ohm a half), so the tank started with 66 mA in each half of the coil,
twice the current of its swing. It began at 1.3 V of swing, and the amplitude loop then rang with
a period of about 12 ns. At tt the frequency came within 0.1 MHz of its final value only after
38 ns, hence the 40 ns and 70 ns waits of the two decks.

We now start each deck near its amplitude:

- The kick is a tenth of the expected swing (Q = 10), which leaves the coil current of that swing
  at its zero crossing. The search deck uses 0.65 V, a swing near that of every corner.
- The curve deck takes the tank's swing and the amplitude loop's levels (peak detector, set node,
  tail bias) from the last eight cycles of the search and sets them as initial conditions.

Started so, band 10 at tt came within 2 MHz at once and within 0.2 MHz after 12 to 15 ns. The
search needs only a tenth of a band step, so it now waits 20 ns. The curve deck waits 30 ns, where
the held level reads within 0.06 MHz of the old 70 ns reading and the step fit sees a quiet tank.

Operating points with only the amplitude loop's nodes estimated (the replica's level on the set
node) rang for longer than the transferred state did, and a plain smaller kick saved about 15 ns.

## Halted decks

The first curve decks with the new start failed with "Timestep too small" on a varactor node
(`xvco.xvar_p.p2`, after "out of range for cosh") at tt, two of them at the deck's own end time and
one at the ramp's corner, a breakpoint of the pwl source. The same deck with the old kick passed,
and a deck with a behavioural pwl in place of the source failed elsewhere on a converter node.
Neither the start nor the levels caused it: the failure moved with the breakpoint and the end time.
The band search, which halts with `stop when` and resumes after each change, never failed. The
curve deck now holds vctrl on a DC source and changes it the same way, and the run halts before the
end of its transient. The ramp is a staircase of eight 12.5 mV steps over the same 8 ns, which
carries the same charge into the load.

## Attempts

1. Commit 5077d2f: the lock and cycles benches' curve deck waited 15 ns and read 0.85, 1.05 and
   0.65 V in that order. At tt the held level read 0.46 MHz high and 0.65 V read 0.51 MHz low
   after its 0.4 V jump, so vlock came out 2.1 mV low and Kvco 0.6 % high. At ss the pump code
   sits 0.29 of a step from the next, which 0.8 % of Kvco would cross.
2. Commit 4609502: that deck waits 30 ns and takes its levels in the settling bench's order
   (1.05, 1.30, 0.65 V), so each level comes from the level before it as in the old deck. The
   settling bench's deck, also waiting 30 ns, matched the old curve within 0.1 MHz at ss and ff,
   but its step fit at ff read a lagging part of 0.350 with 1.61 ns against 0.209 with 3.10 ns,
   because the amplitude loop there still rings by 0.35 MHz at 28 ns.
3. Commit a2a3d1c: the settling bench's deck waits 50 ns before the step. The figures below.

## Results

Schematic, from `signoff sim signoff/clavenn.toml BENCH --corner C`. Before is the `settle` bench at
commit acd7bb1. After is the `settle` bench at a2a3d1c and the `lock` bench at 4609502 for the
lock and cycles benches' preset (a2a3d1c changed only the settling bench's deck). vlock is before
the lock and cycles benches' shift for their 5 ps step.

| Preset figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Bands read | 8, 12, 10, 9 | same | 8, 12, 10, 9 | same | 8, 12, 10, 11 | same |
| Band, pump code | 10, 20 | 10, 20 | 9, 26 | 9, 26 | 10, 18 | 10, 18 |
| Kvco 0.65 to 1.05 V (MHz/V) | 159.951 | 159.965 | 139.731 | 139.725 | 163.540 | 163.487 |
| vlock (V) | 0.88804 | 0.88791 | 0.84640 | 0.84634 | 0.83182 | 0.83175 |
| Curve at 0.40 V (GHz) | 4.728845 | 4.728861 | 4.732296 | 4.732292 | 4.752653 | 4.752739 |
| Curve at 0.65 V (GHz) | 4.762329 | 4.762341 | 4.770554 | 4.770568 | 4.772384 | 4.772427 |
| Curve at 0.85 V (GHz) | 4.793821 | 4.793843 | 4.800541 | 4.800549 | 4.802762 | 4.802769 |
| Curve at 1.05 V (GHz) | 4.826309 | 4.826327 | 4.826447 | 4.826458 | 4.837800 | 4.837822 |
| Curve at 1.30 V (GHz) | 4.860047 | 4.860070 | 4.845124 | 4.845130 | 4.881226 | 4.881123 |
| Step fraction, tau (ns) | 0.2033, 3.43 | 0.2009, 3.30 | 0.2170, 9.07 | 0.2347, 11.11 | 0.2090, 3.10 | 0.2090, 2.35 |
| vctrl load (pF) | 0.3884 | 0.3879 | 0.3740 | 0.3593 | 0.5487 | 0.5500 |

Every curve point lies within 0.1 MHz of the old one, Kvco within 0.04 % and vlock within 0.13 mV.
The step fit and the vctrl load move by up to a fifth of their lagging part and 4 % of the load,
because each reads a small charge or frequency against what is left of the start. The settling
rows moved by at most 0.05 ps (the note on the CPU time of the loop benches).

The lock and cycles benches' own curve at tt (lock bench, 4609502) read 4.762362, 4.793877,
4.826083 and 4.860062 GHz at 0.65, 0.85, 1.05 and 1.30 V: the band and the code as before, Kvco
159.30 MHz/V (0.4 % low, 1.05 V read 0.23 MHz low after its 0.2 V jump from the held level) and
vlock 0.8880 V (0.9086 V as printed after the shift), as before to that digit. The ten-cycle runs
(a2a3d1c) read the same preset at tt and, at ss and ff:

| Lock and cycles preset | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| Band, pump code | 9, 26 | 9, 26 | 10, 18 | 10, 18 |
| Kvco (MHz/V) | 139.731 | 139.62 | 163.540 | 163.24 |
| vlock (V) | 0.84640 | 0.84619 | 0.83182 | 0.83113 |
| Curve at 0.65 / 0.85 / 1.05 / 1.30 V (GHz) | 4.770554 / 4.800541 / 4.826447 / 4.845124 | 4.770592 / 4.800571 / 4.826439 / 4.845123 | 4.772384 / 4.802762 / 4.837800 / 4.881226 | 4.772527 / 4.802862 / 4.837823 / 4.881108 |

At ff the held level reads 0.10 MHz high after its 30 ns, where the amplitude loop still rings, so
vlock is 0.7 mV low there. Kvco stays within 0.2 %, well inside the 0.8 % and 1.5 % that would move the pump code at ss and ff.

The search read its bands within 2.5 MHz of the old readings (band 8 at tt 4.85599 against
4.85351 GHz, band 10 4.78904 against 4.78893 GHz), far inside the tenth of a band step it needs.
