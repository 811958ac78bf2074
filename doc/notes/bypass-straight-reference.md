# Bypass: reference fed straight to the divider

With ref_logic wired straight to the divider's bypass input, as the top level still wires it,
the divider's two latches switch on the reference's two edges. I and Q then sit apart by 180
degrees times the duty that reaches the divider, and the outputs run at fref/2.

| Source duty (%) | ref_clk duty (%) | Bypass input duty (%) | Spacing (deg) | Departure (deg) | Ratio |
|---|---|---|---|---|---|
| 45 | 45.54 | 45.38 | 81.56 to 98.44 | 8.44 | 2.00000 |
| 55 | 55.54 | 55.38 | 80.43 to 99.58 | 9.58 | 2.00000 |

The bypass bench now drives the input from the logic's toggle flip-flop (byp_clk), so the
divider sees a 50 % clock whatever the reference's duty and the four phases run at fref/4. At tt
the spacing is 89.890 to 90.111 degrees for both duties (the note on byp_clk's drive).

The comparison is the tt deck that `signoff sim signoff/clavenn.toml bypass --corner tt` wrote at
f549f54, run once by ngspice with its route line moved to ref_logic
(`sed 's/^rw_byp byp_clk ref_byp 30$/rw_byp ref_logic ref_byp 30/' run.sp`) and read by
`python3 benches/bypass.py` on that folder (schematic with wire loads, 252 s of CPU). The deck
cannot select the feed itself, because an `.if` block in a deck under signoff leaves the kit's
parameters undefined and voids the run.
