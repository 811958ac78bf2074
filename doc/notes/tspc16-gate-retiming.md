# Late clock enable at ss

With the second latch pair in place, the highest count frequency at ss (1.71 V, 125 C) was 2.87
GHz (run tspc16_ss2), and above it the two dividers of the testbench disagreed on their first
feedback edge by a whole input cycle. At 2.7 GHz the first slave latch took 178 ps from the
falling edge of div_clk to enable, against a low phase of 185 ps, and the clock enable (run)
rose 26 ps after the next rising edge of div_clk. The first clk0 pulse was then a runt, and
whether stage 0 toggled on it depended on small differences of load.

Two things made the latch slow. Its input inverter (0.42 um nfet) drove the slave node through
the pass gate and lost about 0.4 V to charge sharing when the gate opened. The clkb inverter,
which now drives both latch pairs, had kept the size it had for one.

The master inverters now have a 1 um nfet and the slave output inverters a 2 um pfet, and the
clkb inverter is twice its former size. At 2.7 GHz and ss, run now rises 0.1 cycle before the
rising edge of div_clk. The highest count frequency at ss is now 3.37 GHz (tspc16_ss3; 3.90 GHz
at tt, 4.46 GHz at ff). With the second latch pair, the extra devices add about 4 um of gate
width to div_clk.
