# Divider start state

The first divider had no reset. While gate was low the clock stopped and the keepers held the
count, but nothing set the count to a known value. The operating point of the top level could
leave a stage at mid-rail, and the first feedback edge after gate rose then came at a count that
depended on the solver.

A reset held for the whole time gate is low would have cleared the count that the band search
reads while the divider is stopped. The reset therefore acts on the rise of gate instead. A
second master-slave pair on div_clk delays the clock enable by one cycle, and during that cycle
(enable high, the delayed enable still low) a pfet on each stage pulls its output high. All
stage clocks are low then, since clk0 is stopped and each later clock is the inverse of an
output held high, so x and y settle to the levels of that state and no node fights the reset
once the chain is still. The chain starts from 15 with fb_clk low, and the first counted edge
raises fb_clk.

The extra cycle also delays the stop by one cycle, so a counting window keeps its length. After
37 gated cycles at 2.4 GHz the count read while gate is low is (15 + 37) mod 16 = 4 at every
corner run.

The testbench starts two dividers from different states (one with a stage at mid-rail) with
gate low, raises gate, and compares their first feedback edges. The second rise of gate, after
a counted stop, must give the same first edge again.

| Corner | First-edge skew (ps) | Shift at the second start (cycles) | Run |
|---|---|---|---|
| tt | 0.47 | 0.001 | tspc16_tt3 |
| ss | 0.38 | 0.005 | tspc16_ss3 |
| ff | 0.63 | 0.001 | tspc16_ff3 |
