# Ten-cycle run at ff: one feedback period of 31 oscillator cycles

In the sign-off run of 502b132 (run E in the README) the ten-cycle run at ff counted 32, 31, 32,
32, 32, 32, 32, 32, 32 and 32 oscillator cycles between consecutive feedback edges. At tt and ss
every count is 32, and the same run at ff passed at 103aaf5. With either tspc16 or the converters
put back to their previous netlists, the same bench at ff counts 32 in all ten cycles
(`signoff sim signoff/clavenn.toml cycles --corner ff` on the tree of commit 0c53954, with
`ip/tspc16.sp` from before commit 21789a6, 32.5 mW, and with `ip/iqbuf.sp` from before commit
e70c248, 31.4 mW).

The divider chain divides by 32 in every period. The 31 comes from how the bench counts: the
feedback edge falls within 2 ps of a tank edge at ff, and the first feedback edges after start-up
come a few picoseconds later than the rest, so one window between feedback edges loses a tank
edge that the window before it already held.

## Seen

We ran the bench at ff on the present netlists with the divider's nodes saved as well (schematic,
`signoff sim signoff/clavenn.toml cycles --corner ff` on the tree of commit 0d6bee7 with the extra saves, which were not kept, 844 s of CPU). It again reads 32, 31 and then 32 eight times, at
32.698 mW.
Between consecutive rises of fb_clk, every node of the chain holds the count it should:

| Edges between consecutive fb_clk rises | Ten periods at ff |
|---|---|
| Tank rises (tank_p - tank_n through zero), as the bench counts | 32, 31, 32, 32, 32, 32, 32, 32, 32, 32 |
| CML rises (ip - in through zero) | 16 in each |
| div_clk rises | 16 in each |
| clk0 rises (tspc16's gated clock) | 16 in each |

div_clk, the restored clock and the stage outputs show no runt and no second toggle. What moves is
the feedback edge against the tank. The tank period is 208.2 ps:

| fb_clk rise | After the last tank rise | Tank rise to ip | clk0 to fb_clk |
|---|---|---|---|
| 1st | 6.1 ps | 37.2 ps | 52.9 ps |
| 2nd | 1.7 ps | 33.1 ps | 51.1 ps |
| 3rd to 11th | 206.0 to 206.6 ps, 1.6 to 2.2 ps before the next | 32.1 to 32.2 ps | 50.0 to 50.4 ps |

Once the chain has settled, the path from a tank rise to fb_clk is 2 ps short of a whole number of
tank periods. The first two edges come while the CML divider's swing and the oscillator are still
settling, and tspc16's first toggles after its reset are slower (clk0 to fb_clk 52.9 ps against
50.2 ps). They land 4 to 8 ps later, just past the tank rise. The bench counts the tank rises from
one feedback edge to the next, so the period in which the edge moves back across the tank rise
reads 31.

The same runs at tt and ss (with `--corner tt`, 852 s, and with `--corner ss`,
708 s of CPU) read 32 ten times, 27.74 mW and 24.145 mW, but ss passes by 3 ps:

| Corner | 1st fb_clk rise against a tank rise | 2nd | 3rd to 11th | Tank rises per period |
|---|---|---|---|---|
| tt | 48.4 ps after | 38.3 ps after | 37.7 to 39.4 ps after | 32 |
| ss | 3.0 ps before | 18.2 ps before | 19.7 to 21.3 ps before | 32 |
| ff | 6.1 ps after | 1.7 ps after | 1.6 to 2.2 ps before | 32, 31, then 32 |

## Stand-alone chain

A stand-alone deck (chain.py, not kept) on the tree of commit 0d6bee7 reproduces the chain for about 2 minutes of CPU a
run instead of 14. iqdiv is driven by the tank's sine through 150 ohm, iqbuf carries the kit
inverters and 30 fF on its outputs and the top level's wire loads, and tspc16 drives fb_clk's
30 fF and a kit inverter in place of the PFD. gate rises at 6 ns, as in the loop, and each run
lasts 40 ns at 2 ps steps.

| Corner, tank | Netlists | 1st fb_clk rise against a tank rise | Later rises | Tank rises per period | div_clk rises per period |
|---|---|---|---|---|---|
| ff, 4.80 GHz, 0.72 V | present | 2.3 ps after | 1.0 ps before | 31, 32, 32, 32 | 16 |
| ff, 4.78 GHz, 0.72 V | present | 1.2 ps before | 4.5 ps before | 32 | 16 |
| ff, 4.82 GHz, 0.72 V | present | 5.7 ps after | 2.4 ps after | 32 | 16 |
| ff, 4.80 GHz, 0.72 V | previous tspc16 | 60.3 ps before | 62.9 ps before | 32 | 16 |
| ff, 4.80 GHz, 0.72 V | previous converters | 11.1 ps before | 14.4 ps before | 32 | 16 |
| tt, 4.80 GHz, 0.67 V | present | 45.9 ps after | 39.4 ps after | 32 | 16 |
| ss, 4.80 GHz, 0.58 V | present | 10.2 ps after | 19.0 ps before | 31, 32, 32, 32 | 16 |

The previous netlists count 32 only because their paths are 13 and 62 ps shorter, which moves the
feedback edge away from the tank rise. At ss the stand-alone chain reads 31 in its first period
as well, where tspc16's first edge is 29 ps late (clk0 to out0 falls in 79 ps on that edge against
67 ps later), while div_clk counts 16 throughout.

## Cause

The bench's count is ambiguous whenever the feedback edge falls closer to a tank rise than its
own movement over the run. The path from the tank to fb_clk is about 415 ps at ff, two tank
periods within a few picoseconds at 4.80 GHz. Across the lock range of 4.7 to 4.9 GHz two periods
span 408 to 426 ps, between tt and ff the edge moves by about 40 ps against the tank, and at ss
the stand-alone chain meets a tank rise in its first period, while in the loop its first edge
stops 3 ps short of one. A change of the path's delay would only move the coincidence to another
frequency or corner, so neither iqbuf nor tspc16 is changed.

## Fix

The ten-cycle bench now counts the tank rises in windows placed midway between tank rises
(`counts_between` in `benches/loopmeas.py`). Every feedback edge is moved back by one shift, the
circular mean of its phase after the preceding tank rise less half a tank period, and the tank
rises are counted between the moved edges. A swallowed or added cycle still shows, since it moves
every later feedback edge by a whole tank period and leaves the circular mean as it was; the
bench's tests hold such a case and one with the phase near the wrap in both orders. Read again
from the saved waveforms of the three runs above, the new count gives 32 in all ten periods at tt,
ss and ff.
