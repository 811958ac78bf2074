# Bandgap: a resting state at ss, -40 C and 1.71 V

The model's fit at the slow cold crossing (ss, 1.71 V, -40 C) stopped in its oscillator deck,
where the 20 mV step of vctrl read a move of -6.49 MHz. The `held` bench fits the model at the
same process, supply and temperature, so it stopped there too, and the `model` bench stopped at
the ss_cold crossing (`make crossings-model` at d728650).

## Cause

The bandgap had a second stable state. The oscillator deck starts from an operating point, and
with ngspice's HSPICE compatibility mode (`ngbehavior=hsa`, as the sign-off's own .spiceinit
sets it) the operating point at ss, -40 C and 1.71 V landed in it: the core's node a at 0.24 V
and b at 0.22 V, both PNPs off, the core gates at 1.006 V, vbg at 0.845 V in place of 1.268 V.
vvar sat 0.39 V low, so every band's tuning curve was read on the wrong part of the varactor's
C-V curve, and the tank drifted through the first step.

In that state the OTA's input pair, lvt with its gates at 0.24 V, is below threshold, so the
intended imbalance of R2b against R2a cannot raise the current. The OTA's tail bias, a mirror of
the core current, still carries current, and the start-up's kill device keyed on it alone, so the
start-up was released. Forced into that state and released, the core stayed there for 20 us at
ss, -40 C and 1.71 V with both high and low passives, and left it at every other corner,
temperature and supply (schematic, bias block alone, exploratory decks not kept). Without hsa
the operating point search found the right state, which is why an earlier exploratory run of the
fit passed. A start-up from power-down or from a supply ramp reached the right state at every
corner, so no earlier bench saw it.

## Fix

The kill path now also needs a at a PNP's Vbe: an lvt nfet gated by a sits in series with the
kill device. It is off at 0.2 V and conducts fully from the 0.53 V that a reaches at 125 C. Over
tt, ss and ff, -40, 27 and 125 C, 1.71, 1.8 and 1.89 V and three passive corners, the operating
point is the right one at every point and the core leaves the forced state at every point; vbg
moves by at most 1 mV and the start-up node rests at 0.05 V or less.

The `vref` bench gains a second copy on its own supply that starts from the forced state
(row vref_low_start). With the fix it settles in 249, 402 and 176 ns at tt, ss and ff
(`signoff sim signoff/clavenn.toml vref`, schematic). Run at ss and -40 C on the old netlist, the
copy never settled within the 2.8 us window; with the fix it settles in 338 ns. The standard
corners do not include ss at -40 C, so in CI the `held` bench's fit at that temperature and the
crossings (`make crossings`, ss_cold) are where a return of the fault shows.
