# CPU time of the loop benches

The lock, cycles and settle benches each run their own oscillator preset now, so the preset had to
become cheap and the typical lock run short. In the sign-off run of d1bffed (224 CPU minutes) the
lock run at tt took about 60 minutes with its preset, settle 11 and 13 at ss and ff with their
presets and 5 at tt, and cycles about 8 a corner, with one preset a corner shared between them.

## What changed

- The preset starts the tank near its amplitude and halts its decks instead of running them to
  their end (the note on the preset's pre-charged start). Its search deck simulates 57 ns instead of
  86 ns (69 ns instead of 98 ns when band 0 is read).
- The settling bench's curve deck simulates 132 ns instead of 152 ns. The lock and cycles benches
  need no step response, vctrl load or 0.40 V level, so their curve deck stops after 0.65 V, at 69 ns.
- The typical lock run stops 500 ns after the first feedback edge instead of 660 ns. The settling
  run at tt is inside the rows from about 400 ns on (32 ps at 400 ns, 15 ps at 500 ns, 2.4 ps at
  660 ns), and the ten cycles that the rows read then end 500 ns after the start.
- The short run that finds the first feedback edge stops 12 ns after the divider's gate opens
  instead of 25 ns. The first edge came 1.5 ns after the gate at tt.
- The settling run keeps its 660 ns, because at ss it reads 21 ps at 500 ns against 5.4 ps at 660 ns,
  and its loop costs about 4.5 minutes.

## Measurements

CPU is user plus system time of `signoff sim signoff/clavenn.toml BENCH --corner C` under
`/usr/bin/time -v`, which counts the bench's script and every ngspice run it starts. The benches
print their own share (`preset_cpu_s`, `cpu_s`). The machine carried eight to eleven other runs of
other work at the time, so the figures are higher than on a quiet machine by an amount we did not
measure.

| Bench | Corner | Before: whole bench, of it the preset (s) | After: whole bench, of it the preset (s) | After, commit |
|---|---|---|---|---|
| lock | tt | about 3600, about 420 (sign-off run of d1bffed) | 2451, 214 | 4609502 |
| settle | tt | 670, 416 | 569, 355 | a2a3d1c |
| settle | ss | 700, 442 | 625, 332 | a2a3d1c |
| settle | ff | 746, 458 | 630, 357 | a2a3d1c |
| cycles | tt | about 480, shared (sign-off run of d1bffed) | 629, 222 | 3b1812f |
| cycles | ss | about 480, shared | 610, 229 | 3b1812f |
| cycles | ff | about 480, shared | 694, 255 | 3b1812f |

The settle figures before are the bench at acd7bb1 run here under the same load, each with its own
preset. The lock and cycles figures before are the estimates from the sign-off run of d1bffed, in
which one of the benches of a corner computed the preset and the others read it. The lock bench's
preset at 4609502 is the one at a2a3d1c and 3b1812f, which changed only the settling bench's deck
and the first feedback edge, found after the gate at 7.5 ns in that run as before.

The lock run at tt now costs 41 CPU minutes with its preset, under the 45 that one bench may take:
214 s of preset, about 70 s to find the first feedback edge and about 2170 s for 507 ns of the
whole loop (4.3 s per ns on this machine, against 4.3 s per ns of the ten-cycle run at tt). The same
deck at 660 ns would have cost about 2850 s.

The preset costs 214 to 255 s for the lock and cycles benches and 332 to 357 s for the settling
bench, against 416 to 458 s before: about half and three quarters. The search deck (57 ns) and
the settling bench's 132 ns curve deck are what is left. Both wait for the amplitude loop, which
rings for tens of ns at ff after any change, and the search still reads 9 ns after each band
switch because a bit that turns off needs it.

Over a sign-off run the seven presets now cost about 33 CPU minutes against about 22 for the three
shared ones, and the three benches together about 104 minutes against about 113 before, all of it
from the lock run's 19 minutes less. The whole run has not been measured with these changes.

## Ten-cycle run at ff: reference placed before the gate

The first ten-cycle run at ff with its own preset (a2a3d1c) read a correction sign of -1. Its short
run had found the first rising edge of fb_clk at 1.4 ns, before the divider's gate opens at 6 ns:
fb_clk settled upwards from the operating point of that run. The loop run then placed the
reference 40 ps ahead of that false edge, and the divider's first real edge came about 6 ns later,
so the loop pulled in from almost a whole reference period instead of correcting a 40 ps lead. The
top level has several operating points (the tool notes), and the runs before met no such edge. The bench now takes the first rising edge after the gate. At tt
and ss the first edge fell after the gate (7.5 and 7.8 ns), so their decks are unchanged.
