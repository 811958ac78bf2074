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

| Bench | Corner | Before (commit acd7bb1) | After | Commit |
|---|---|---|---|---|
