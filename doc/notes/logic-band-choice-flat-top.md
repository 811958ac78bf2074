# Band choice: the lock level kept off the flat top of the tuning curve

After the move of the oscillator's, the bandgap's and the divider's bias resistors to high_po, the
settling run at ss read 56.5 ps over its last ten cycles against the row's 30 ps
(`signoff sim signoff/clavenn.toml settle --corner ss`, merged tree before this change).

**Cause.** At ss, 1.71 V and 125 C the target lies almost exactly between bands 7 and 8 at the
0.85 V hold. The preset's search read band 7 at 4815.88 MHz and band 8 at 4784.66 MHz, so band 8
was 0.54 MHz nearer and was chosen. Before the resistor change band 7 won by 0.01 MHz (4814.90
against 4785.09 MHz, the same bench on 4be58ea). Band 8 locks at 1.00 V, where the curve
flattens at this corner (94 MHz/V from 0.85 to 1.05 V, 37 MHz/V from 1.05 to 1.30 V). Pulling in
from 540 ps took vctrl to 1.19 V, so the loop slewed on a fraction of its gain, overshot to
-147 ps and was still at -41 ps after 665 ns. With band 7 it locks at 0.71 V, reaches 0.84 V in the
pull-in and settles to 10 ps. With band 8 and the node resistors of the bank back on xhigh_po
(vlock 0.99 V) it read 42.9 ps, so any band that locks near 1 V at this corner misses.

**Fix.** Of the two bands that bracket the target, the search now ends on the one above the
target (which locks below 0.85 V) unless the one below is under a third of its distance. With a
band step of 39 MHz at ss the lock level then stays within about 0.62 and 0.95 V there. The
sequencer, the logic bench's expected choice, the preset's band search and the drift bench's
choice (which calls it) follow the same rule, and the logic fault now inverts it.

| Bench, corner | Band, vlock before | Row before | Band, vlock after | Row after |
|---|---|---|---|---|
| settle, ss | 8, 1.004 V | lock_phase 56.48 ps (missed) | 7, 0.707 V | 10.44 ps |
| settle, tt | 7, 0.805 V | 10.94 ps | 7, 0.805 V | 11.02 ps |
| settle, ff | 6, 0.742 V | 11.76 ps | 6, 0.742 V | 11.76 ps |
| drift, tt / ss / ff | | see below | | 0.233 / 0.371 / 0.356 V |
| cycles, ss | 8 | 32 cycles, +1 | 7 | 32 cycles, +1 |
| logic, tt | | 0 failures | | 0 failures; with the fault 43 of 4,332 |

The drift margins before this change were read on different trees: 0.385 and 0.375 V at tt and
ss with the bandgap's resistor change alone (4f3f3a7), 0.321 V at ff on the merged tree. The margin
at tt falls because the drift bench's band choice at each extreme now also prefers the band
above the target, which locks lower in the window.

Runs: `signoff sim signoff/clavenn.toml BENCH --corner C` on the schematic, before at 4643772
(the merged resistor change) and after with this change; the fault by applying its patch to an
export of the tree and running the logic bench there.
