# CPU time of the settling run: step by local error

The settling run (`settle`) solves the transistor refbuf, PFD, pump, bias and filter around the
behavioural oscillator for 660 ns. It ran with a 10 ps ceiling on the step and the default
tolerances, 67,700 time points, about 190 s of CPU a corner, while the loop is quiet between the
pump pulses for most of each 6.7 ns cycle.

The settling run now lets the step follow the local error, with a ceiling of 100 ps, `chgtol` at
1e-16 and `trtol` at 2, the settings that the pump bench's offset decks use (the note on the CPU
time of the pump bench). `chgtol` at its default of 10 fC leaves the switch nodes unchecked, and
`trtol` at 2 holds the edge times. The short run that finds the first feedback edge and places the
reference keeps its 10 ps ceiling and the default tolerances. It costs about 4 s.

## Trials

The deck that run J wrote for the settling run at tt (the sign-off run of 9ea54ff), run alone in
ngspice with the sign-off's start-up file and only its options and step ceiling changed (decks not
kept), figures by the bench's own functions:

| Ceiling, options | Time points | CPU (s) | Start (ps) | Phase (ps) | Period (ps) |
|---|---|---|---|---|---|
| 10 ps, default (as before) | 67,659 | 192.0 | 540.12 | 10.885 | 0.4399 |
| 25 ps, default | 28,178 | 91.2 | 539.43 | 9.918 | 0.6948 |
| 25 ps, chgtol 1e-16 | 37,959 | 129.4 | 540.01 | 10.920 | 0.5849 |
| 50 ps, chgtol 1e-16, trtol 2 | 42,540 | 157.3 | 540.42 | 10.976 | 0.4493 |
| 100 ps, chgtol 1e-16, trtol 2 | 37,648 | 150.1 | 540.50 | 10.932 | 0.4469 |

A coarser step with the default tolerances moves the phase by 1 ps and the period by half, so we
kept the tighter tolerances and took the 100 ps ceiling.

## The bench

`signoff sim signoff/clavenn.toml settle --corner C -j 1` under `/usr/bin/time -v`, schematic.
Before is run J (the same preset and decks as a90a482). The bench prints the CPU of its preset and
of its loop runs (`loop_cpu_s`, the short run and the settling run).

A first version ran the short run at the coarse step too (on top of commit fe01e53). At ss it found
the first feedback edge 4.7 ps early (5.1082 against 5.1129 ns), and the start read 544.32 ps
against 540.07 ps in run J. Phase and period held (10.637 and 0.5801 ps at ss, 10.888 and 0.4463 ps
at tt, 9.312 and 0.4189 ps at ff). The short run went back to its 10 ps ceiling, and the runs below
are of that version, on top of commit 6eb8e68.

| Corner | Start, J / after (ps) | Phase, J / after (ps) | Period, J / after (ps) | loop_cpu_s, J / after |
|---|---|---|---|---|
| tt | 540.12 / 540.50 | 10.885 / 10.932 | 0.4399 / 0.4469 | 212.7 / 154.8 |
| ss | 540.07 / 540.44 | 10.429 / 10.333 | 0.5966 / 0.5926 | 221.9 / 170.7 |
| ff | 539.88 / 540.82 | 9.302 / 9.359 | 0.4199 / 0.3872 | 216.2 / 167.9 |

The preset is unchanged (band 7, codes 16, 20 and 15 at tt, ss and ff). Run J shared its machine
eight ways and these runs shared theirs with other work, so the CPU figures of the two do not
compare well. On the same deck alone (the trials above) the run costs 42 s less at tt, about
2 CPU minutes a sign-off run.
