# Logic testbench: inside-window case slipped cycles at ss

With the case files of the held phase window (776 ps at ss, 586 ps at tt, 451 ps at ff), the
case "phase error just inside the window" failed at ss: lock dropped with the feedback edge moved
by plus and minus 659 ps (85 % of the window) on alternate cycles.

**Cause.** The loop in the model slipped cycles, not the lock detector. The largest lead that the
detector saw in the 5 us after the first microsecond was 11.1 ns at 659 ps and at 543 ps of
alternating error, 437 ps at 427 ps, and 2 ps with none. At 150 MHz each alternate pump pulse of
about 550 ps at code 19 steps vctrl by about 0.3 V across C2, and beyond about 540 ps the loop
no longer recovers between pulses.

**Fix.** The inside case now uses 85 % of the window but no more than 400 ps, and it checks that
the detector's largest lead stayed inside the window, so the case tests what it says. The
detector's model keeps that lead for the testbench. The outside case is unchanged at 115 %.

| Corner | Window | Skew | Largest lead | Lock kept |
|---|---|---|---|---|
| tt | 586 ps | 400 ps | 408 ps | yes |
| ss | 776 ps | 400 ps | 410 ps | yes |
| ff | 451 ps | 383 ps | 390 ps | yes |

Runs (model figures): after, `signoff sim signoff/clavenn.toml logic --corner tt` at 9c77630.
Before, the testbench of ab4c839 with the ss case file of 9c77630 (its refbuf and vref figures then
from b5a9219), compiled with iverilog and run with vvp.
