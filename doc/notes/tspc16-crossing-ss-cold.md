# Divider: clock gate too slow at ss, -40 C, 1.71 V

At the slow and cold crossing (ss, 1.71 V, -40 C, passives high) the `tspc16` bench missed two
rows (`python3 scripts/crossings.py --benches tspc16` at commit 103aaf5, the first crossing pass). The count read after the stop was 5 against
the expected 4 (`tspc16_count` = 1), and the highest count frequency was 2.525 GHz against the
2.7 GHz budget (`tspc16_fmax`). Reset skew (0.59 ps) and the fb_clk edge (45.9 ps) were met. The
same block reached 3.37 GHz with no count error at ss and 125 C, so the cold end of the slow
corner was the one that limited the divider.

## What was seen

A trace of the 2.4 GHz run (divider a in a hand run of the bench deck, not kept, on a tree between commits 103aaf5 and 370c855) shows the second latch pair of the clock
gate, which turns enable into run, as the slow part. After gate fell, enable fell in time. In
the next low phase of div_clk (188 ps) the second slave node rose only to 0.98 V, so run fell
only to 1.49 V. When div_clk rose, the slave keeper pulled the node back to 0.09 V, and run
stayed high for one more cycle. One more clk0 pulse reached the chain, so 38 edges were counted
in place of 37.

Above 2.525 GHz the two dividers' first feedback edges came 5 input cycles apart. With gate low
from the start, the second slave rose to between 0.76 and 0.93 V in each low phase and was
pulled back in each high phase, so run stayed high (a hand run with wider slave pass gates, not kept, on a tree between commits 103aaf5 and 370c855). The clock was never
stopped before gate rose, and the reset, which needs enable high while run is still low, never
fired. Each divider kept counting from its own start state.

At 2.9 GHz the clock itself is poor. The kit clock buffer of the testbench drives div_clk only
between 0.41 and 1.66 V, with edges of 100 to 140 ps, and the clkb inverter, fed by that
waveform, reached only 0.88 V (a hand run of the bench deck on the tree of commit 8d486ab, not kept). Wider slave pass gates (1.5 um) and
an unloaded second slave did not help there, because clk0 stopped following div_clk altogether.
The buffer alone, into its 10 fF of wire and a plain capacitor, swings from 0.30 to 1.70 V with
10 fF and from 0.57 to 1.59 V with 20 fF at that frequency (a stand-alone deck on the same tree, not kept).

## Cause

Every latch of the clock gate and the clock NAND took div_clk on its gates. At ss, -40 C and
1.71 V the thresholds are high, and the short, shallow low phase of div_clk opened the slave
pass gates late and only partly. The second slave carried the most load (the run inverter and
the reset NAND input), so it failed first.

## Fix

div_clk now drives one inverter, and the whole clock gate runs from its outputs: clkb, and clkd
one inverter later. The latch pairs take clkd where they took div_clk, and so does the clock
NAND, so the retiming is unchanged. run moves only while clkd is low, and the NAND passes the
high phases of clkd. The inverter restores a full swing from the shallow div_clk, so the
latches see sharp clocks at every corner.

- Input inverter `xpi`, `xni` at 7.0 and 2.0 um. Its threshold lies above mid-supply, which
  widens clkb from the short low phase of div_clk at ss, -40 C (div_clk is high for 63 % of the
  cycle at 2.9 GHz). A higher threshold (8.0 and 1.6 um) balanced the cold end but left clk0 high
  for 33 % of the cycle at ss, 125 C and 3.0 GHz, where stage 0 then failed (a hand run
  on the same tree, not kept).
- clkd inverter `xpd`, `xnd` at 2.6 and 1.3 um, so that clkd keeps the duty of clkb.
- The reset NAND takes hold, the inverse of run from a small inverter, so the second slave
  drives the run inverter alone. The reset pull-ups `xpr1` and `xpr2` are 1.5 um, so that rstb
  still rises before the first clk0 edge despite the extra inverter.
- Wire loads of 2 fF on clkb and clkd.

The slave pass gates stay at 1.0 um. With sharp clocks the second slave falls in 50 ps and
rises to 1.2 V in about 120 ps at 2.9 GHz and ss, -40 C, so run has crossed mid-supply when clkd
rises (a hand run of the bench deck with the netlist of commit 21789a6). Its rise is still the slowest step of the gate, and
wider pass gates are the next step if more speed is needed. rstb crosses mid-supply 48 ps before
the first clk0 edge in the same run.

## Results

| Corner | fmax (GHz) | Reset skew (ps) | fb_clk rise (ps) | Count error |
|---|---|---|---|---|
| tt | 4.18 | 0.743 | 38.2 | 0 |
| ss | 3.68 | 0.248 | 46.2 | 0 |
| ff | 4.71 | 0.754 | 31.7 | 0 |
| ss, 1.71 V, -40 C, passives high | 2.9 | 0.378 | 46.4 | 0 |
| ff, 1.71 V, 125 C, passives low | 4.4 | 1.539 | 38.5 | 0 |
| ss, 1.71 V, 125 C, passives low | 3.68 | 1.524 | 46.2 | 0 |
| ff, 1.89 V, -40 C, passives high | 4.71 | 0.315 | 32.8 | 0 |

The corners are `signoff sim signoff/clavenn.toml tspc16` at tt, ss and ff and the crossings
`python3 scripts/crossings.py --benches tspc16`, both at commit 21789a6.

Before the fix the highest count frequency was 3.9 GHz at tt, 3.37 GHz at ss and 4.46 GHz at ff
(the same command on the tree of commit 8d486ab), and 2.525, 4.09, 3.37 and 4.46 GHz at the four
crossings in the order above.

At ss, -40 C the limit of 2.9 GHz is set by the testbench's clock buffer. Above it div_clk no
longer falls below about 0.45 V, and the input inverter gives runt pulses (a hand run
of the higher-threshold version on the tree of commit 8d486ab, not kept). A driver with faster edges raises it.

## Cost

The load on div_clk, taken as the charge the kit buffer delivers per swing at 2.4 GHz, fell
from 13.7 to 10.9 fF at tt and from 12.6 to 10.1 fF at ss, -40 C (stand-alone decks
with the netlists before and after commit 21789a6, not kept).

The latch and NAND gates that the driver charged before are now charged inside the block, and
the clkd inverter is new. The block's own current at 2.4 GHz rose from 323 to 430 uA at tt in
the same decks, while the buffer's fell from 147 to 137 uA, so block and driver together draw
21 % more. The bench's own figure (`idd_2g4_ua`, the divider alone) rose by 25 to 33 %.

| Corner | idd at 2.4 GHz before (uA) | After (uA) |
|---|---|---|
| tt | 334 | 441 |
| ss | 323 | 426 |
| ff | 343 | 457 |
| ss, 1.71 V, -40 C, passives high | 302 | 402 |
| ff, 1.71 V, 125 C, passives low | 335 | 442 |
| ss, 1.71 V, 125 C, passives low | 321 | 424 |
| ff, 1.89 V, -40 C, passives high | 348 | 460 |
