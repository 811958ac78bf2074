# PFD: runt on the held phase-window flag

pwin used to be a pulse, high from one window after UP or DN rises until that output falls, and
the logic had to catch it. It is now a flag. The old pulse (now the internal net `set`) sets a
static latch, and the latch holds until the logic has sampled it and raised `pwin_clr`. pd clears
it as well.

| Port | Direction | Function |
|---|---|---|
| pwin | out | high from a phase error outside the window until pwin_clr or pd |
| pwin_clr | in | high clears pwin; the logic raises it for part of a logic cycle after sampling |

The latch is an AOI gate, flagb = not(set or (flag and keep)), with keep = nor(pwin_clr, pd) and
an inverter from flagb to flag. The set nfet alone pulls flagb low and the set pfet cuts the
pull-up, so a set that meets a clear wins and a violation is never lost. While pd is high the
set pulse is low as well, so pd always clears.

## Failure

In the first cut pwin was the latch's own inverter. The pfd bench sweeps the phase error 15 ps a
cycle from 150 to 450 ps, reference leading in one PFD and lagging in another, clears the flag
in every cycle 3.3 ns after the reference edge and reads pwin between the end of the pulses and
the clear. At tt the flag set from 315 ps, but at 300 ps pwin rose to 0.61 V and fell back, both
ways, against 0.1 V for a clean low (run `signoff sim signoff/clavenn.toml pfd --corner tt`, on
the working tree before 65f374e).

The cause is the window itself. Its RC rise makes the set pulse grow in height with the error,
not only in width, so an error just inside the window gives a short, low set pulse. It pulled
flagb to about 1.2 V, short of the latch's trip point, and the output inverter passed that as a
runt.

## Fix

The latch now drives only its own feedback (net `flag`), and pwin comes from two more inverters
after it. A partial swing on flagb that does not flip the latch is squashed by two stages of
gain. The lighter latch node also flips on a shorter set pulse, which moved the window edge from
307.5 to 292.5 ps at tt. The highest pwin just inside is now 0.08 mV, and pwin is 1.8 V over
every cycle from the first that sets (commit 65f374e, same command).

With the pd input added to the set gate (the note on the late clear at ss), the window and the
flag's delay from UP rising (pwin_window_ps, feedback stopped) are, on the schematic with the pump
as load:

| Corner | Window edge (ps of phase error, both signs) | UP to pwin (ps) | Run |
|---|---|---|---|
| tt | 307.5 | 586 | `signoff sim signoff/clavenn.toml pfd --corner tt`, 2690203 |
| ss | 412.5 | 776 | `signoff sim signoff/clavenn.toml pfd --corner ss`, d37d28c |
| ff | 232.5 | 451 | `signoff sim signoff/clavenn.toml pfd --corner ff`, 2690203 |

The edge lies within 7.5 ps of the figure, half the sweep's step. The old pulse rose 422 ps after
UP at tt. The extra delay does not matter, since the logic samples pwin a logic cycle later.
