# Oscillator: amplitude loop without headroom at ss, 1.71 V and -40 C

At the slow cold crossing (ss, 1.71 V, -40 C, passives high) the oscillator did not start: the
`vco` bench read 20 to 80 mV of swing in bands 0 to 9 and 0.2 mV from band 10 up, with 0.84 mA
of supply.

**Cause.** The loop compared the peak detector and the replica on an nfet_01v8_lvt pair. Both
inputs sit at vdd less the Vgs of a 5 V follower, and in the cold that Vgs is 1.14 V, so the
replica was at 0.577 V. The pair's common source then sat at 4.8 mV, its sink was in deep
triode, and the PMOS mirror that fed the tail diode carried about 12 uA instead of the 150 uA
that starts the tank. No sizing of an NMOS pair helps there, since its source can never rise above
its inputs less a threshold.

**Fix.** A pfet_01v8_lvt pair (40 um by 0.35 um a side) compares the same two nodes. Its source
sits near 1.26 V at that crossing, and the set side's drain feeds the tail diode directly, which
removes the PMOS mirror and its pole. The pair's own source is a pfet_01v8_lvt mirror of a
half-reference sink. At first it gave 1.5 times the reference, as the old mirror did, which is the
design in the table below. It now gives one reference (the note on the start-up overshoot).

| Operating point at ss, 1.71 V, -40 C | NMOS pair | PMOS pair, 1.5 times |
|---|---|---|
| replica (V) | 0.577 | 0.577 |
| pair's common source (V) | 0.005 | 1.26 (0.45 V below vdd) |
| oscillator supply, en high, before start (mA) | 0.84 | 8.3 |
| swing, band 15 at 0.85 V, 30 to 40 ns (V) | 0.002 | 0.55 |

The table comes from short runs of the oscillator with the `vco` bench's loads at that crossing
(decks not kept). The `vco` bench there (`signoff sim` with the crossing corners added to the
project's configuration as `scripts/crossings.py` writes them, schematic, commit 1b389dd) then read
every band live, 0.537 to 0.638 V, and every row met except the band step (45.71 MHz) and the
overstress (+0.016 V), which the note on the bank's node drivers in the cold covers.

The whole bench at the crossings and at tt, ss and ff is in the note on the oscillator at the
crossings, and the start-up from en in the `vco_start` bench.
