# Bypass: reference fed straight to the divider

With ref_logic wired straight to the divider's bypass input, as the top level still wires it,
the divider's two latches switch on the reference's two edges. I and Q then sit apart by 180
degrees times the duty that reaches the divider, and the outputs run at fref/2.

| Source duty (%) | ref_clk duty (%) | Bypass input duty (%) | Spacing (deg) | Departure (deg) | Ratio |
|---|---|---|---|---|---|
| 45 | 45.53 | 45.35 | 81.50 to 98.50 | 8.50 | 2.00000 |
| 55 | 55.53 | 55.35 | 80.47 to 99.53 | 9.53 | 2.00000 |

The bypass bench now drives the input from the logic's toggle flip-flop (byp_clk), so the
divider sees a 50 % clock whatever the reference's duty and the four phases run at fref/4. At tt
the spacing is 89.943 to 90.061 degrees over both duties (the note on byp_clk's drive).

The comparison is the tt deck that `signoff sim signoff/clavenn.toml bypass --corner tt` wrote at
36afcb8, run once by ngspice with its route line moved to ref_logic
(`sed 's/^rw_byp byp_clk ref_byp 30$/rw_byp ref_logic ref_byp 30/' run.sp`) and read by
`python3 benches/bypass.py` on that folder (schematic with wire loads, 366 s of CPU). The deck
cannot select the feed itself, because an `.if` block in a deck under signoff leaves the kit's
parameters undefined and voids the run.
