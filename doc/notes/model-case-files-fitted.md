# Model: case files fitted at each corner

The logic bench's case files were written from block bench logs of several commits, the oscillator's
from acd7bb1, before the bandgap wiring and the start-up repair. Every band's 0.65 and 1.05 V points
were copied from the shape of the band nearest 4.8 GHz, so the model could not show how each band's
curve bends (G3 of the review of the logic). The PFD window was read from the block deck's stopped-feedback chain, which is not the
error at which pwin sets.

**Fix.** The `model` bench now fits every case value at its corner from short decks of its own
(`model/fit.py`): the oscillator alone with its real loads in one transient, the pump's DC currents
and delivered charge, one PFD with the pump as load, the filter's admittance, the hold ladder, the
time-constant sensor's search and the bandgap's start-up. `scripts/write_cases.py` runs that bench at
each corner and copies its case file with the commit and a digest of `ip/`, and the logic bench
stops on a case file whose digest is not that of the present `ip/`.

The oscillator deck visits the sixteen bands in Gray order from band 0, so every change switches one
bank bit and bit 3 never turns off, and ramps vctrl from 0.30 to 1.40 V and back in 8 ns each way in
every band. A 20 mV step and a 0.2 V step at the start give the lag of the tuning: each ramp reading
is taken at the control voltage lagged by the large step's fit, and each curve point is the mean of
the ramp up and the ramp down. Over the ramps the two directions still differ by up to 3 MHz a point
and 10 MHz/V between 0.65 and 1.05 V at tt, opposite in sign at ss, so the fitted lag leaves a
first-order error that the mean cancels. The lag keeps the readings 0.05 V (tt) to 0.15 V (ss)
inside the ramps' ends, so the curve is fitted from 0.50 to 1.15 V in 0.05 V steps.

| Corner | Case | Band nearest 4.8 GHz at 0.85 V | Its gain, 0.65 to 1.05 V | PFD window | Oscillator load on vctrl |
|---|---|---|---|---|---|
| tt | before | 9, 4.8069 GHz | 161.8 MHz/V | 586 ps | 0.438 pF |
| tt | fitted | 7, 4.8087 GHz | 164.4 MHz/V | 300 ps | 0.402 pF |
| ss | before | 8, 4.8144 GHz | 141.8 MHz/V | 776 ps | 0.372 pF |
| ss | fitted | 7, 4.8219 GHz | 137.0 MHz/V | 425 ps | 0.314 pF |
| ff | before | 9, 4.8102 GHz | 162.3 MHz/V | 451 ps | 0.512 pF |
| ff | fitted | 6, 4.8154 GHz | 153.1 MHz/V | 225 ps | 0.538 pF |

The fitted windows agree with the `pfd` bench's window edges (307.5, 412.5 and 232.5 ps).

## The step response at ss

With the steps 25 ns after the tank's pre-charged start, the 20 mV step at ss fitted a lagging part
of 0.25 with 21.7 ns. Before that step the tank was still rising by 0.3 MHz in 2 ns (5086.4 MHz at
19 ns, 5087.3 MHz at 23 ns), so the steps now come 40 ns after the start, where it moves by under
0.1 MHz. The fit at ss still reads a lagging part of 0.335 with 23.7 ns (0.212 with 5.6 ns at tt,
0.206 with 3.3 ns at ff): the 20 mV step rises by 2.3 MHz at once and by 0.3 MHz more over its
12 ns record, and a time constant twice the record is poorly fixed by it. Its gain over 5 to 25 ns
is 0.817 of the static slope, which the loop takes as the oscillator's gain at ss, against about
0.94 at the loop's 3.5 MHz from the same fit. The settling bench's preset, which waits 50 ns, read
0.2347 with 11.1 ns at ss.

## Logic bench

On these case files the logic bench reads 4,357 checks with one failure, at ss: "above band 0
within reach" locks at 1.313 V, outside 0.40 to 1.30 V. That case's reference is placed from the
gain between 0.65 and 1.05 V extended in a straight line, while the fitted curve flattens above
1.05 V, and the curve above 1.15 V is the model's extension of its last segment. The logic with
the reach rule taken at the lock level reads 5,326 checks and no failure on the same files.

Runs (schematic): `python3 scripts/write_cases.py`, which runs `signoff sim signoff/clavenn.toml
model --corner C`, at 91e1e36 for the tables before the start change and 7e48842 for the case
files; the logic bench `signoff sim signoff/clavenn.toml logic --corner tt` at d1954d9.
