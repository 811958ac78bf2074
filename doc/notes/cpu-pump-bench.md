# CPU time of the pump bench

The `pump` bench took about 250 s of CPU a corner (user plus system, from `/usr/bin/time -v`), and
two faults rerun it at every corner, so it ran nine times in a sign-off run. The runs before are
`signoff sim signoff/clavenn.toml pump` at tt, ss and ff on the tree of commit 05c5af2, those after
the same at commit bf8ffeb, and the single decks are stand-alone decks on the tree of commit 05c5af2
(not kept).
All figures are schematic with wire loads.

## Where the time went

| Deck (tt) | Simulated | Step | CPU before | CPU after |
|---|---|---|---|---|
| DC currents, dummy, supplies, output capacitance | 3 DC points and 1 AC point | | 35 s, one deck of 8 pumps | 14 s, 4 decks of 2 pumps |
| Code settling | 900 ns | 0.5 ns fixed | 7 to 10 s | unchanged |
| Alignment | 16.3 ns, now 11.4 ns | 20 ps ceiling, now local error | 6.3 s | 5.9 s |
| Charge gain, 3 chains and the ideal copy | 76.3 ns, now 61.4 ns | 20 ps ceiling, now local error | 127 s, one deck | 52 s, 3 decks |
| Offset, 3 chains | 23.0 ns, now 21.4 ns | 20 ps ceiling, now local error | 73 s, one deck | 22 s, 3 decks |
| Whole bench | | | 260 s | 112 s |

Three things cost most of it:

- **Chains solved together.** The charge-gain deck with three chains and the ideal copy took
  101 s, while the chain at code 14 with the ideal copy took 17 s alone, for the same 3334 time
  points and 11.5 thousand iterations. Load, factor and solve time all grew about six times for
  two and a half times the devices. Each pair of pumps and each chain now has a deck of its own.
- **The offset deck's operating point.** At tt gmin stepping failed twice before source stepping
  converged, 53 of its 86 s. Alone, the chain at 0.40 V failed every stepping with the sparse
  solver and lost its initial conditions (the bench's start check caught it). With `.options klu`
  every chain at every corner reached its operating point by dynamic gmin stepping.
- **Cycles no figure reads.** The charge-gain chains ran two coincident cycles after the last lag,
  left over from when the offset came from them, and every deck ran a quarter period past its
  last window. The alignment run needs only the edges of its second cycle.

## Step and tolerances

The 20 ps ceiling set nearly every step (4149 points in 76 ns) and was not converged. Fixed steps of
10, 5 and 2.5 ps moved the offset by up to 6 ps and the worst charge gain by up to 0.007, and the
split decks alone moved the charge gain by 0.008 at 20 ps, because each deck then takes its own time
points. The charge decks now let the step follow the local error with `chgtol` at 1e-16 (the default
10 fC lets the switch nodes go unchecked) and a 50 ps ceiling, with `trtol` at 2 for the offset and
alignment decks. Against fixed fine steps at the same feedback wait (2.5 ps for the offset, 5 ps for
the charge gain):

| Figure | tt before / after / fine | ss before / after / fine | ff before / after / fine |
|---|---|---|---|
| offset at 0.40 V (ps) | 12.65 / 7.77 / 7.74 | 9.56 / 9.77 / 9.75 | 8.52 / 7.09 / 7.35 |
| offset at 0.85 V (ps) | -0.53 / -6.06 / -6.12 | -12.33 / -9.65 / -9.79 | -1.70 / -1.24 / -1.25 |
| offset at 1.30 V (ps) | 2.71 / -1.21 / -1.29 | -2.60 / 2.88 / 2.84 | -0.66 / 1.79 / 1.81 |
| pump_offset (ps) | 12.65 / 7.77 / 7.74 | 12.33 / 9.77 / 9.79 | 8.52 / 7.09 / 7.35 |
| pump_charge_gain, code 31 at 600 ps | 0.9300 / 0.9384 / 0.9374 | 0.9595 / 0.9552 / 0.9559 | 0.8902 / 0.8924 / 0.8926 |
| feedback wait (ps) | 120.0 / 118.2 | 167.1 / 164.5 | 92.8 / 91.8 |

The new figures lie within 0.26 ps and 0.001 of the fine steps. The charge gain at short leads moved
more and never sets the row: code 0 at 30 ps at ff read 1.250 before, 1.390 after and 1.398 at 5 ps.
The pump_code_settle, pump_dummy_error, Icp, mismatch, supply and output capacitance figures are the
same to six digits at every corner, since their decks kept their settings.

| Corner | CPU before | CPU after |
|---|---|---|
| tt | 260.2 s | 111.5 s |
| ss | 234.2 s | 95.5 s |
| ff | 255.7 s | 138.8 s |

The bench with the dummy-sense fault applied ran at tt, ss and ff (97 to 123 s) and read 401, 813
and 747 ps of offset and 1285, 1120 and 1322 mV of dummy error.

## Kept

- The pump, PFD, filter, refbuf, kit buffer and divider output stage on transistors in every
  chain, each chain with its own drivers and loads.
- The check that each chain starts within 50 mV of its level, and the runner's check for solver
  failures. gmin stays at 1e-11.
- The settling deck as it was. Its windows set the final value that the settling time is judged
  against, and it is under a tenth of the bench.
- One start-up cycle in every charge deck. The first edges after pd falls are not a steady state.

## Left out

- A higher ceiling with the default tolerances. At 100 ps the ideal copy read 1.22 at 30 ps and
  the charge gain at 30 ps read 2.05.
- Several chains in one transient with stop, alter and resume. With one chain a deck the operating
  point costs about a second, and the chains differ from their second cycle on.
- `trtol` at 2 for the charge-gain decks. It moved the charge gain by 0.001 for half as many
  iterations again. At 1 the offset moved by under 0.1 ps for a fifth more iterations.
- Finer DC sweeps or more iterations per point. Every point still needed gmin stepping.

## KLU in the DC and settling decks

The DC decks (each code's pair of pumps, the idle pump) and the code-settling deck now use
`.options klu` as the charge decks do. Run J's decks at tt, run alone in ngspice with the
sign-off's start-up file (user CPU from `/usr/bin/time`, decks not kept):

| Deck (tt) | Default solver (s) | KLU (s) |
|---|---|---|
| pump_dc_c13 | 3.98 | 2.88 |
| pump_dc_idle | 3.84 | 3.10 |
| pump_settle | 8.68 | 7.88 |

The DC readings are the same to the printed digit but for the sixth digit of two, and the settling
deck takes the same 1833 points with currents within 3 pA. `signoff sim signoff/clavenn.toml pump
--corner C -j 1` at commit 10ef440 (schematic) prints every figure as run J did to 1e-5, at tt, ss
and ff (the powered-down supply at ff moves from 9.8100 to 9.8103 nA), and `pump_offset` at tt and
ss and `pump_dummy` at tt, ss and ff read 7.71647 and 9.76526 ps and 0.00915787, 0.00896756 and
0.00836075 mV. A sign-off run holds about 42 DC decks (the three pump benches at three corners and
the two faults) and three settling decks, so the change saves about 40 CPU seconds.
