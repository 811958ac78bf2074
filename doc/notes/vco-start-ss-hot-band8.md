# Oscillator start-up deck: band 8 at ss and 125 C settles at 0.37 V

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

Runs: `signoff sim signoff/clavenn.toml vco_start --corner tt|ss|ff` at commit 053c6d9 (run on its
deck before two of its comment lines were written), schematic: tt 0.679 V and 27.7 ns, ss 0.374 V
(band 8, 125 C) and 39.8 ns, ff 0.797 V and 18.8 ns, worst over -40 and 125 C.

## Cause

The low swing is neither a second state of the amplitude loop nor an effect of the session. The
initial operating point of band 8 at ss and 125 C is a false solution of the kit's xhigh_po
resistor model, and the start runs on that point.

- The session plays no part. Band 8 started alone reads exactly what it reads after band 0
  (0.373754 V at 100 ns), as long as ngspice runs in its HSPICE-compatible mode
  (`set ngbehavior=hsa`), which is how the sign-off command runs it. The band 8 copy above was
  run without that mode. Without it we get its figures again (0.747 V at 30 ns, 0.623 V at 100 ns),
  alone and after band 0 alike.
  The gmin plays no part either, since the operating point without it is just as false.
- In that operating point the 0.88 um bias resistor of bit 3's n side (xband3_rn) carries
  -15.0 mA at +26.1 V. The kit's fit of the body's voltage coefficient,
  1 - bp2 + bp2 sqrt(1 + (bq2 Efac V)^2), turns negative above about 21 V on this resistor.
  The solution therefore contains a resistor of about -1.7 kohm that feeds current into the
  bank. The operating point in the default mode, and that of every other band and corner in
  the HSPICE mode, has this resistor at 0 V.
- The false point holds through the whole transient, because it is a consistent solution of the
  model. vmid stays at -0.667 V to 150 ns.

| Operating point, band 8, en low | HSPICE mode | default mode |
|---|---|---|
| vmid (V) | -0.667 | 0.855 |
| bit 3 switch nodes, p and n (V) | 1.357 and 21.9 | 0.000 and 0.000 |
| bit 3 node driver output, band3b (V) | -1.089 | 0.000 |
| bits 0 to 2 switch nodes (V) | -0.45 | 0.855 |

With band3b below ground, bit 3's lvt node driver conducts from vmid and pulls it negative. The
off switches of bits 0 to 2 then see 0.45 V of gate drive, and bit 3's switch, with its gate at vdd
and its nodes at 1.36 V and 21.9 V, barely conducts. The tank runs lopsided as a result. The
amplitude loop follows the larger side (outn) and holds the tail at a little more current than in
the true state, so the loop is not what holds the low swing. The set device of the PMOS pair is in
triode in both states (0.17 V across it against a Vdsat of 0.24 V).

| Band 8 alone, settled (60 to 150 ns) | false point (HSPICE mode) | true point (default mode) |
|---|---|---|
| outp swing, peak less mean (V) | 0.375 | 0.608 to 0.628 |
| outn swing, peak less mean (V) | 0.675 | 0.617 to 0.629 |
| common mode, peak to peak (V) | 0.43 at 4.65 GHz | 0.05 at 9.5 GHz |
| differential frequency (GHz) | 4.653 | 4.752 |
| peak, peakset (V) | 1.052, 0.460 | 1.089, 0.495 |
| tail current (mA) | 5.47 | 5.20 |
| set side of the pair, of its tail (uA) | 91 of 112 | 85 of 112 |

The `vco` bench does not meet this point, because it reaches band 8 from band 0 in its transient
and not from an operating point.

## Fix

A nodeset on vmid at half the supply (`.nodeset v(xdut.vmid)={vdd/2}`) in the `vco_start` deck
steers the operating point to the true solution without a change to the circuit. Our copy of the
deck with that one line added, in the sign-off's mode, reads at ss and 125 C:

| Band | start (ns) | swing (V) |
|---|---|---|
| 0 | 26.5 | 0.667 |
| 8 | 29.1 | 0.624 |
| 15 | 33.9 | 0.568 |

Bands 0 and 15 read exactly what they read without the nodeset. An operating point alone of the
deck at tt, ss and ff, -40 and 125 C, in bands 0, 8 and 15, in the sign-off's mode, has vmid at
half the supply everywhere except band 8 at ss and 125 C. The deck now carries the line, and
`signoff sim signoff/clavenn.toml vco_start --corner tt|ss|ff` on it (schematic, worst over -40
and 125 C) reads a swing of 0.679, 0.555 and 0.797 V and a start of 27.7, 33.9 and 18.8 ns, so
both rows are met at every corner.

Runs (schematic, decks not kept): copies of the deck that `signoff sim signoff/clavenn.toml
vco_start --corner ss` writes for 125 C at commit 7fdb893 (circuit and bench as at 053c6d9),
changed only in their control part to write the loop's nodes and device points over 0 to 150 ns.
They ran in ngspice-45 with and without `set ngbehavior=hsa`, band 8 alone and after band 0 as
in the deck.

## With the mid-supply divider's enable

Since the divider is opened while en is low (the note on the oscillator's bandgap wiring), a
pfet holds vmid at vdd in the operating point, so the false root's negative vmid has no path
left. The deck's nodeset at half the supply stays as a hint. `signoff sim signoff/clavenn.toml
vco_start --corner ss --at temp=125` at commit b9848a2 (schematic) reads 0.672 V and 21.2 ns in
band 8, 0.616 V and 24.3 ns at worst (band 15).
