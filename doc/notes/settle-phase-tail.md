# Settling run: slow tail of the phase error

The settling run starts 540 ps from lock and runs 660 ns, and the specification's lock_phase row
takes the worst edge error over its last ten reference cycles (at most 30 ps).

**Seen.** On the netlists of the second loop, the error crosses zero, undershoots and then creeps
back. A fit of a constant and one exponential to the last 45 cycles gives:

| Corner | Band, code | Undershoot | Tail | Asymptote | phase_err_ps |
|---|---|---|---|---|---|
| tt | 9, 10 | -92.7 ps at 278 ns | 218 ns | -11.9 ps | 35.2 |
| ss | 8, 14 | -84.7 ps at 271 ns | 298 ns | -18.8 ps | 46.4 |
| ff | 9, 15 | -94.0 ps at 211 ns | 114 ns | -16.7 ps | 19.8 |
| tt | 9, 27 | -69.7 ps at 165 ns | 257 ns | -17.4 ps | 27.3 |

The codes 10, 14 and 15 came from the design point script before it took R = 4 kohm and
C1 = 50 pF, and code 27 from the script after that change; the preset was otherwise the same.

**Cause.** Not settled yet. A critically damped loop at the design point (r = 4, tau2 = 250 ns)
undershoots to about 73 ps and is within 30 ps after about 470 ns, so the run has little margin
even when ideal. At tt and ss the tails are about two times slower than 1/wn (125 ns), even at code 27. The
asymptotes of -12 to -19 ps in every run look like a static offset of the PFD and pump in lock,
which adds to the tail.

**Fix.** Open. The pump's static offset in lock must be checked against its own row, and the code
rerun at ss and ff with the current design point, before the run is lengthened or judged again.
