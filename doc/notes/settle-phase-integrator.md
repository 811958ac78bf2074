# Settling run: phase integrator and the operating point

The settling run integrates the feedback phase on a 1 pF capacitor fed by a B source whose current
is the fitted frequency divided by 32. The first version held that current at zero in the
operating point with `u(time)` and gave the node a 1e15 ohm path to ground.

**Seen.** At tt the operating point failed: dynamic and true gmin stepping failed, source stepping
stopped on a singular matrix, and ngspice fell back to a transient operating point. That one ran
the sources as a ramp in time, so the phase node started at 1.2e10 V, vctrl at 0.146 V in place of
the preset 0.85 V, and the short edge-finding run took 294 s of CPU for 1 ns.

**Cause.** A 1e15 ohm resistor beside a 1 pF capacitor leaves the node nearly floating, and the
matrix is close to singular. A resistor small enough to help would leak phase: 1 Gohm loses about
0.07 % of the frequency at 100 cycles of phase, over 200 ps in a 700 ns run.

**Fix.** A source `run` steps from 0 to 1 in the first picosecond. The B source adds a 1 mS
conductance to the phase node while `run` is low and none after it, so the operating point holds
the phase at zero and the run integrates with no leak. The operating point then converges by
source stepping and the same run takes 11 s.
