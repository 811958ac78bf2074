# CPU time of the PFD window runs: one deck for each sign

The `pfd` bench's window run held two chains in one deck, each a PFD with its pump and bias, one
with the reference leading and one with it lagging. The pump bench showed that such chains cost
more solved together than one at a time (the note on the CPU time of the pump bench), so the window
run is now two decks of one chain each (`pfd_window_lead`, `pfd_window_lag`). The decks, measures
and figures are otherwise the same. Each deck drives its own copy of pd through a kit buffer.

Runs: the window deck that run J wrote at tt (the sign-off run of 9ea54ff), and the two decks that
`signoff sim signoff/clavenn.toml pfd --corner tt -j 1` wrote with this change on commit 6eb8e68,
each run alone in ngspice with the sign-off's start-up file (schematic, user CPU from
`/usr/bin/time -v`):

| Deck (tt) | CPU (s) |
|---|---|
| both signs, as before | 105.2 |
| lead | 46.1 |
| lag | 44.7 |

The whole bench with the change, `signoff sim signoff/clavenn.toml pfd --corner C -j 1` on commit
6eb8e68, against run J:

| Figure | tt, J / after | ss, J / after | ff, J / after |
|---|---|---|---|
| pfd_pwin_set (fraction of the supply) | 0.999997 / 0.999997 | 0.999992 / 0.999992 | 0.999995 / 0.999995 |
| pfd_pwin_clear (uV) | 143.5 / 142.1 | 245.8 / 244.0 | 240.9 / 238.5 |
| pfd_pwin_cleared (uV) | 29.7 / 30.6 | 40.7 / 40.8 | 31.3 / 30.9 |
| window edge, both signs (ps) | 307.5 / 307.5 | 412.5 / 412.5 | 232.5 / 232.5 |

The levels move by under 2 % of themselves, because each deck takes its own time points, and the
block deck's figures (pfd_reset, pfd_pd_clear, pfd_pd_release) are the same. The change saves about
14 s a corner, under a CPU minute a sign-off run.

The block deck (`benches/pfd.sp`) holds eight such chains in one deck and took 129 s of the bench's
224 s at tt in run J, by its files' times. It was not split here.
