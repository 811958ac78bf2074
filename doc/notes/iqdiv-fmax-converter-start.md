# Divider: converted I clock misses pulses after start at ss

The `iqdiv_fmax` bench first judged the converted clocks (clk_i_p, clk_q_p) as well as the
divider's own outputs, over six output cycles from 3 ns. At ss it failed at 4.8 GHz: clk_i_p
peaked at 0.34 V between 3 and 5.5 ns and so lost pulses, while clk_q_p reached 1.72 V and the
divider's I and Q outputs divided by exactly two at 89.9 degree.

The ring is started by an initial condition (ip and in 20 mV apart, qp and qn equal) with en
held high, so the converters' preset pulse never fires and their coupling capacitors start from
the operating point without a clock. At 4.8 GHz clk_i_p swings to 1.70 V from 6 ns, but the
front-end output keeps drifting for about 20 ns (its peak rises from 1.16 to 1.48 V), and with
the window moved to 6 ns clk_i_p still lost pulses at 4.9 to 5.2 GHz while clk_q_p and the
divider's outputs did not. The cause was in the converters, not the divider: their self-biased AC-coupled inverters did
not reach the rails at ss, so each stage's duty hung on the charge of the next coupling
capacitor. The converters were rebuilt as DC-coupled differential pairs (see the note on the
converters' start-up), and their own bench now judges every converted clock.

This bench starts its window at 6 ns and judges the divider's own outputs, with iqbuf
as the load: the ratio of I and of Q (2 within 1 %), Q 90 +/- 10 degree behind I, and a
differential swing at least 0.8 of that at 4.8 GHz.
