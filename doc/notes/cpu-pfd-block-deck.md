# CPU time of the PFD block deck: what its rows read (not changed)

The block deck (`benches/pfd.sp`) holds eight chains, each a PFD with its pump and bias block, in
one 30 ns run. It took 129 s of the `pfd` bench's 224 s at tt in run J (the sign-off run of
9ea54ff). Three rows and the case writer read it:

| Reader | Figure | Chain | Window |
|---|---|---|---|
| pfd_reset | reset_ps | coincident | third reference cycle, from 13.5 ns |
| pfd_pd_clear | pd_clear_v | pd clears UP, pd clears DN | 5 to 16 ns |
| pfd_pd_release | pd_release_frac | pd clears UP, pd clears DN | 22 to 30 ns |
| case writer | reset_ps, pwin_window_ps | coincident, feedback stopped | first and third cycles |

The run's 30 ns is the end of the release window, which holds the first reference edge after pd
falls (21 ns) and the next one (27.7 ns). The run length and the windows therefore stay.

## Chains that no row reads

The four chains with the reference leading or lagging by 300 ps, leading by 30 ps, and the
feedback at 100 MHz print widths, skews and duties that no row, script or case reads. Run J's deck
at tt, run alone in ngspice with the sign-off's start-up file beside a copy without those four
chains and their measures (user CPU from `/usr/bin/time`, decks not kept):

| | Eight chains (run J's deck) | Four chains |
|---|---|---|
| CPU (tt) | 187.7 s | 87.3 s |
| reset_ps | 146.98 | 147.22 |
| pd_clear_v | 1.74 uV | 20.8 uV |
| pd_release_frac | 0.999983 | 0.999983 |
| pwin_window_ps | 586.16 | 586.31 |

Dropping them would save about half of the deck, about 3.5 CPU minutes a sign-off run, but the
bench would no longer show the PFD's lead and lag widths, its 30 ps response or its frequency
detection, so we left the deck as it is.

## First reference edge lost at ss

One buf_1 through 500 ohm drives pd of six of the chains. At ss (1.71 V, 125 C) it crosses half
supply only at 0.92 ns and is still at 0.48 V when the first reference edge reaches the PFDs at
1.14 ns, so that edge is lost in those chains. In run J at ss the stopped-feedback chain's UP first rises at 8.06 ns, on the second reference edge, which gives
up_stopped_min_v = -0.035 V, and the 100 MHz chain starts with DN and reads an UP duty of 0.051
against a DN duty of 0.172 over its one beat period (0.56 and 0.014 at tt). Neither figure is read
by a row. pwin_window_ps is taken from UP's first rise, so it is not affected. Run: run J's block
deck at ss, alone in ngspice with pd, the clocks and UP and DN saved (deck not kept).

The shared pd is now driven by a buf_4 in place of the buf_1. At ss the stopped-feedback chain's
UP then rises on the first reference edge and stays high (up_stopped_min_v 1.70997 V against
-0.035 V), and the 100 MHz chain reads an UP duty of 0.570 and a DN duty of 0.017, as at tt. The
rows read the same to four digits (`signoff sim signoff/clavenn.toml pfd --corner ss` and `--corner
ff` at f21e6b6 with the resistor changes of that round, schematic).
