# Settling run: edge of the behavioural feedback clock

The settling run drives fb_clk from a behavioural divider, whose tanh edge follows the integrated
feedback phase. In the top level, fb_clk comes from tspc16's feedback driver, so the bench now
passes the behavioural edge, as out3 of the last toggle stage, through 50 ohm into the divider's
own output stage at its own sizes (the stage's output inverter, the state buffer and the two
driver inverters). fb_clk carries the top level's 20 fF of wire, 10 fF for the logic input and the
divider's internal 5 fF, as in the whole transistor loop. This is the third attempt on lock_phase
at ss, after the two filter changes recorded in "Settling run: lock_phase missed at ss".

## Seen

Until this change a kit buf_4 drove fb_clk. The run undershot to about -95 ps and crept back
towards an offset of about -20 ps, and lock_phase read 36.0 ps at ss and 22.9 ps at tt. The whole
transistor loop at tt (lock bench, run at b8c2b9a) ends at -1.7 ps after the same 660 ns.

A 250 ns run of the same loop deck started in lock (no start error, vctrl at the fitted lock
voltage) settles within 100 ns to a static offset. Its mean over 150 to 250 ns:

| Corner | Kit buffer on fb_clk | Divider's output stage |
|---|---|---|
| ss | -21.2 ps | +5.8 ps |
| tt | -17.2 ps | +2.7 ps |

These runs are stand-alone decks on the tree of commit 5ffcc9d (not kept).

## Cause

The kit buffer's edge is about three times slower than the divider's. Edges at the PFD input,
with its wire loads, at 1 ps steps (stand-alone decks at tt and ss on the tree of commit 5ffcc9d, not kept):

| fb_clk source | Rise 10-90 % at tt | Fall at tt | Rise at ss | Fall at ss |
|---|---|---|---|---|
| kit buf_4 from tanh through 50 ohm | 97.1 ps | 60.1 ps | 118.8 ps | 81.8 ps |
| divider's output stage from tanh through 50 ohm | 36.2 ps | 61.4 ps | 43.9 ps | 82.1 ps |
| tspc16 clocked at 2.4 GHz | 36.4 ps | 61.4 ps | 44.4 ps | 82.0 ps |

The PFD's flip-flop evaluates through an nfet gated by its clock, so its delay after the clock's
half-supply point grows with the clock's rise time. The loop balances the pump's charge at the
detector, while the row reads the edges at half the supply. On the buffer's 119 ps edge the
detector acted about 27 ps later than on the divider's 44 ps edge (20 ps at tt), so the run
settled with the feedback leading by that much more. The slower rise of a kit buffer comes from its
small first stage and its high-threshold pfets. The small positive offset that remains with the
divider's edge belongs to the PFD and pump, and it is well inside the row.

## Fix

The settling bench's oscillator model now ends in the divider's output stage in place of the kit
buffer, and a test holds the stage's device sizes equal to tspc16's. The loop run's CPU time is
unchanged (485 s at ss and 489 s at tt, against 524 s and 528 s before on the shared machine).

| Corner | phase_err_ps before | after | Last edge error after | Undershoot after | CPU after |
|---|---|---|---|---|---|
| ss | 36.0 | 12.4 | -8.6 ps | -72.2 ps at 193 ns | 1106 s |
| tt | 22.9 | 5.7 | -2.8 ps | -76.9 ps at 180 ns | 1113 s |
| ff | 14.1 | 0.7 | -0.5 ps | -92.0 ps at 167 ns | 1182 s |

The figures after are from `signoff sim signoff/clavenn.toml settle` at each corner at commit 9930bb2,
and those before at ss and tt from the same command on the tree of commit 5ffcc9d, on the
same netlists and preset (1318 s and 1377 s of CPU), and the one at ff from the sign-off run of
68a3f84. A fit of one exponential and a constant to the last 45 cycles now settles towards +3.6 ps
at ss (253 ns) and +1.9 ps at tt (169 ns), against -21.7 ps and -16.1 ps before. The tail at ss is
still about two times slower than the design point's, as "Settling run: slow tail of the phase
error" records, but the row now has 17 ps of margin there.
