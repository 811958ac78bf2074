# Oscillator start-up deck: band 8 at ss and 125 C settles at 0.37 V (open)

The `vco_start` deck starts the oscillator from en in bands 0, 8 and 15, one after the other in
one ngspice session (alterparam and reset between them), from noise-like charge kicks on a
balanced tank.

## What failed

- In the sign-off run of commit df1eadb the deck stopped at 125 C at ss and at ff in band 8:
  "out of range for cosh" in the kit varactor's model at the band change, so both rows read
  nothing there.
- With a gmin of 0.1 nS (as the loop decks use for the same model) every start runs, and every
  start time meets its row (at most 39.8 ns against 320). But at ss and 125 C band 8 settles at a
  swing of 0.374 V over the last 3 ns of 100 ns, against the 0.5 V row, with its 90 % point at
  39.8 ns. Bands 0 and 15 there read 0.667 and 0.568 V.
- A copy of the same deck (not kept) that starts band 8 alone, run to 120 ns and writing the
  waveform, starts 25 ns after en, overshoots to 0.745 V at 30 ns and settles at 0.61 to 0.62 V
  from 50 ns on.

## What we know

The circuit, corner and band are the same in both runs; only the session's history differs (band 0
ran first). Two final swings from one circuit point to a second state of the amplitude loop that a
start can fall into at the hot slow corner, rather than to a slow start, because the low swing
holds to 100 ns. The `vco` bench, which reads every band after one start in band 0, reads at least
0.565 V in every band at ss, so the oscillator also runs at its full swing there. The cause is not
found yet, and the row stays on the pending list.

Runs: `signoff sim signoff/clavenn.toml vco_start --corner tt|ss|ff` at commit 053c6d9 (run on its
deck before two of its comment lines were written), schematic: tt 0.679 V and 27.7 ns, ss 0.374 V
(band 8, 125 C) and 39.8 ns, ff 0.797 V and 18.8 ns, worst over -40 and 125 C.
