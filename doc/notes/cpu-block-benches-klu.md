# CPU time of the block benches: KLU

The `pfd`, `tspc16`, `iqdiv_fmax` and `iqbuf_fmax` benches took about 5, 4, 3 and 5 minutes a corner
in the sign-off run of ea335c0, 51 CPU minutes together. Each holds many copies of the same blocks
(the `pfd` deck has eight PFDs, each loaded by a pump and a bias block), and the pump bench showed
that the default sparse solver grows far faster than the device count on such decks (the note on
the CPU time of the pump bench). Their decks now use `.options klu`.

Runs of `signoff sim signoff/clavenn.toml pfd --corner tt` and the same for each bench and corner at commit d1bffed, on the schematic, user CPU from `/usr/bin/time`, on a machine
carrying two to six other runs:

| Bench | Corner | Sign-off run of ea335c0 (wall minutes, eight runs at once) | KLU (CPU seconds) |
|---|---|---|---|
| pfd | tt, ss, ff | 5.0, 4.8, 5.0 | 107, 112, 118 |
| tspc16 | tt, ss, ff | 3.9, 3.6, 3.8 | 115, 162, 169 |
| iqdiv_fmax | tt, ss, ff | 3.2, 2.1, 3.0 | 100, 94, 146 |
| iqbuf_fmax | tt, ss, ff | 5.7, 3.6, 6.2 | 237, 130, 281 |

The `pfd` deck's own log in the sign-off run gives 302 s of elapsed time with the default solver,
against 107 s of CPU with KLU here. The sign-off run's figures are wall times of runs sharing the
machine eight ways, so the saving in a sign-off run is measured by the next one. Every figure that `pfd`, `tspc16` and
`iqdiv_fmax` print is the same to the printed digit at every corner, except one tspc16 state
voltage at ff (54.28854 against 54.28855 nV). `iqbuf_fmax` gives the same fmax and the same figures at ss and ff, and two of its 24 figures at
tt move in the sixth digit (a duty cycle of 51.2387 against 51.2388 %). Its decks hold one chain
each, so it gains least.
