# CPU time of the start-up deck: 61 ns a band

The `vco_start` deck ran each of its three bands for 100 ns, since the note on band 8 at ss and
125 C had it read the swing over 96 to 99 ns after en while the false root of the kit's resistor
fit was being traced. The row reads the swing 57 to 60 ns after en, and the latest start at any
corner is 33.9 ns (ss, 125 C, band 15), so the deck now stops at 61 ns. The nodeset on vmid stays,
and the start times are those of the 100 ns deck to 0.1 ps.

Runs: `signoff sim signoff/clavenn.toml vco_start --corner C -j 1` under `/usr/bin/time -v`, on the
schematic. Before is commit a90a482 at tt and run J (the sign-off run of 9ea54ff, same deck) at ss
and ff. After is the deck of this change on commit 62a4fe6. CPU is user plus system time of the
whole call, both temperatures.

| Corner | Swing before (V) | Swing after (V) | Start before (ns) | Start after (ns) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| tt | 0.6786 | 0.6774 | 27.69 | 27.69 | 268.6 | 156.9 |
| ss | 0.5546 | 0.5617 | 33.88 | 33.88 | | 159.3 |
| ff | 0.7974 | 0.8052 | 18.80 | 18.80 | | 166.8 |

The swing is the worst of bands 0, 8 and 15 at -40 and 125 C. At 57 to 60 ns the amplitude loop
still rings by up to 0.023 V in single bands (ss, band 15 at 125 C, 0.591 against 0.568 V), in
either direction, so the worst moves by up to 0.008 V. The worst stays band 15 at -40 C at every
corner, and every reading meets 0.5 V with at least 0.06 V to spare.

The deck saves about 110 s a corner, 5.5 CPU minutes a sign-off run.
