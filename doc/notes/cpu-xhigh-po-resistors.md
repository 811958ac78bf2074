# CPU time: the kit's xhigh_po resistor

The sign-off run of 6c3be57 (run L) took 205 CPU minutes against the 160 of the budget, and the
whole-top decks (the typical lock run, the ten-cycle runs and the short runs before them) were the
largest part. We profiled the ten-cycle run's deck at tt from run L with ngspice's `rusage all`,
cut to 4 ns, and ran each variant side by side with the original so that both saw the same load
on the machine.

The whole top level settles into 5 ps steps (3,042 time points for 15 ns, all at the maximum
step) at about four Newton iterations a point, and 74 % of the transient's time is spent loading
the matrix. Options that loosen the tolerances (vntol, abstol, reltol) saved at most 5 % of the
iterations, and `.options bypass=1` moved the first feedback edge from 7.49 to 9.28 ns, so neither
is usable.

The kit's `sky130_fd_pr__res_xhigh_po` evaluates its body as a voltage-dependent expression (a
square root of the voltage across it and a tanh of the substrate voltage), while `res_high_po` is a
plain resistor. The top level held 47 xhigh_po instances.

| Variant of the 4 ns deck (run side by side with the original) | Iterations | Load time (s) | Analysis time (s) |
|---|---|---|---|
| Original | 3,191 | 10.34 | 13.77 |
| The 30 xhigh_po instances outside the filter's R, its rccal replica and the pump reference's set resistor as high_po of the same resistance | 3,213 | 7.11 | 9.73 |

The 30 instances cost about 29 % of the whole top level's transient. They were moved to high_po in
the oscillator, the bandgap, bias's tail resistor, the PFD's window resistor, the divider's gate
bias and the converters' bias (the notes on each block's resistor type), each with the same
resistance at tt and its bench rerun at every corner. The filter's R, the rccal replica and bias's
set resistor stay xhigh_po, because the time-constant trim and Icp R depend on their being one
resistor type.

Runs: run L's `cycles_run.sp` at tt (the sign-off run of 6c3be57), alone in ngspice with the
sign-off's start-up file, and copies of it with the changed netlist (not kept).
