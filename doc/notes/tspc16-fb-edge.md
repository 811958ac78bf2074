# Slow fb_clk edge with the wire of the top level

The first feedback driver (a 1 um pfet and 0.5 um nfet into a 4 um pfet) gave fb_clk a rising
edge of 151 ps (10 to 90 %) at ss once the testbench carried the PFD input, a logic input and
the 20 fF of wire that the top level puts on fb_clk. The rising edge is the one the PFD acts on,
and ref_d rises in 29 to 35 ps.

The small first inverter gave the driver a slow input edge, and the driver was small for about
45 fF.

The output inverter of stage 3 now has a 3 um pfet, the first driver inverter a 5 um nfet and
the last a 16 um pfet, each skewed toward the rising edge of fb_clk.

| Corner | Rise (ps) | Run |
|---|---|---|
| tt | 38.3 | tspc16_tt3 |
| ss | 46.4 | tspc16_ss3 |
| ff | 31.5 | tspc16_ff3 |
