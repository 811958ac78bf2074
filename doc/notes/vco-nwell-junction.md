# Oscillator: n-well junction missing from the varactor model

The kit's cap_var_lvt model puts 0.15 fF from each terminal to the body and has no n-well to
substrate junction. With each finger in its own well (the layout generator's default), 144 fingers
draw about 415 um2 and 985 um of well edge, near 0.95 pF at 0.85 V, none of it simulated.

**Cause.** The varactor's well is vctrl. Its junction to the substrate loads the loop filter's
C2 node, and the sidewall term dominates because the per-finger wells have a long edge.

**Fix.** Each side is one well of 112 fingers in 8 rows of 14, 9.5 um by 13.2 um (125 um2,
45.4 um of edge). The junction is an explicit diode on vctrl with the kit's
sky130_fd_pr__model__parasitic__diode_ps2nw values (the combined library does not carry the
model), about 28 fF a side at 0.85 V. The `vco` bench measures the whole oscillator load on vctrl
from the charge of a 20 mV step.
