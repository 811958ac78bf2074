# Divider: second retiming slave too slow at ss, -40 C, 1.71 V

At the slow and cold crossing (ss, 1.71 V, -40 C, passives high) the `tspc16` bench missed two
rows (run tspc16_ss_cold). The count read after the stop was 5 against the expected 4
(`tspc16_count` = 1), and the highest count frequency was 2.525 GHz against the 2.7 GHz budget
(`tspc16_fmax`). Reset skew (0.59 ps) and the fb_clk edge (45.9 ps) were met. The same block
reaches 3.37 GHz with no count error at ss and 125 C, so the cold end of the slow corner is the
one that limits the divider.

## What was seen

A trace of the 2.4 GHz run (run tspc16_cold, divider a) shows the second latch pair of the clock
gate, which turns enable into run, as the slow part. After gate fell, enable fell in time. In
the next low phase of div_clk (188 ps) the second slave node rose only to 0.98 V, so run fell
only to 1.49 V.
When div_clk rose, the slave keeper pulled the node back to 0.09 V, and run stayed high for one
more cycle. One more clk0 pulse reached the chain, so 38 edges were counted in place of 37.

Above 2.525 GHz the two dividers' first feedback edges came 5 input cycles apart (2.556 and 2.65
GHz in run tspc16_ss_cold). A trace at 2.71 GHz, taken with the wider pass gates proposed below (run
tspc16_wide_start), shows why. With gate low from the start, the second slave rose to between
0.76 and 0.93 V in each low phase and was pulled back in each high phase, so run stayed high. The
clock was never stopped before gate rose, and the reset, which needs enable high while run is
still low, never fired. Each divider kept counting from its own start state.

## Cause

The second slave (`xnt2`, `xpt2`, 1.0 um each) was sized like the first, but its node carries
more load: the run inverter (3 um of gate) plus the reset NAND input (`xpr2` 0.84 um and `xnr2`
1.0 um). At ss and -40 C the thresholds rise, and at 1.71 V this costs more than the colder
mobility gains, so the transmission gate no longer charges the node within a low phase. The
first slave, with the lighter load, reached 1.22 V in its own low phase and is also close to
its limit.

## Fix proposed

- Widen both slave pass gates (`xns`, `xps`, `xnt2`, `xpt2`) from 1.0 to 1.5 um. The bench deck
  run by hand at ss_cold with this change alone (run tspc16_wide_cold) gave a count error of 0, a
  reset skew of 0.57 ps and a highest count frequency of 2.68 GHz. The count row is then met, but
  2.68 GHz is still 0.7 % short of 2.7 GHz, and the trace above shows the second slave still
  too slow at 2.71 GHz.
- Unload the second slave node, so that it drives one small inverter. The reset NAND and the
  clock NAND can then take run, and its inverse, from a buffer after that inverter. This part has
  not been simulated.

The new sizes must be run again at tt, ss, ff and at every crossing. Until then `tspc16_fmax` and
`tspc16_count` at ss, 1.71 V, -40 C are listed as open.
