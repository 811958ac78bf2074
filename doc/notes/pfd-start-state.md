# PFD start state

The first transistor PFD had no reset input. Its dynamic flip-flops hold their state on
precharged nodes, so the operating point of the whole top level could leave one of them at
mid-rail, and another matrix solver found another solution. The first UP or DN pulse of a loop
run, and with it the whole run, then depended on the solver rather than on the design.

We added a `pd` input. While pd is high, an nfet holds node a of each flip-flop low and a pfet
at the rail cuts its precharge, so b is driven high and both UP and DN are held low whatever
the clocks do. The pfet sits at the rail end of the precharge stack and the nfet is the
smallest device, to keep a's load and the reset pulse where they were. Once pd is released,
a flip-flop whose clock is low precharges at once, and one whose clock is high waits for the
clock to fall, so the detector answers the next rising edge of each input.

| Port | Direction | Function |
|---|---|---|
| pd | in | high holds UP, DN and pwin low; low for normal operation |

With the added nfet on node a, the reset pulse read 198.9 ps at ss with the committed pump,
1 ps inside its limit, and 122.7 ps at ff. The reset resistor was shortened from 1.2 to 0.6 um,
which gives near equal margins to both limits.

| Corner | Reset pulse (ps) | pd_clear (V) | Run |
|---|---|---|---|
| tt | 147.0 | 2.0e-6 | pfd_tt |
| ss | 187.5 | 3.9e-5 | pfd_ss2 |
| ff | 114.5 | 1.4e-6 | pfd_ff2 |

In the testbench UP or DN is left high by a stopped input, pd is then held high over two clock
edges and released while the clock is high. UP, DN and pwin stay low throughout, and the first
edge after release gives a full pulse.
