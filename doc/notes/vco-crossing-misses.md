# Oscillator at the crossings

The `vco` bench ran at the four crossings at e70c248 (`python3 scripts/crossings.py --benches vco`).
Three of them miss a row.

**ss, 1.71 V, -40 C, passives high.** The oscillator hardly starts. The bench reads a swing of 20
to 80 mV in bands 0 to 9 and under 2 mV from band 10 up, against 0.58 V at ss and 125 C, and the
frequency readings of the dead bands are noise (6.58 GHz in band 12), so band_overlap, band_step and
swing all fail. The operating point shows the tail node at 0.58 V. The suspects, not yet checked
one by one:

- the amplitude loop's reference current is (vdd - Vgs) over an xhigh_po resistor, so it falls with
  the low supply and with the higher threshold in the cold, and the tail gets less than the
  start-up needs;
- the 5 V pair's threshold rises in the cold, which leaves the tail mirror with little headroom;
- the loop's PMOS mirror (`xmir_o`, 1.5 times) sits near its own headroom at 1.71 V.

With the bandgap wired in, in a copy of the project (the note on the oscillator's amplitude loop and
varactor bias from the bandgap), the first suspect is gone and the oscillator still hardly starts.
The `vco` bench at this crossing, as `scripts/crossings.py` runs it in that copy, reads a swing of 35 to 121 mV in every band, so
band_step (48.1 MHz), Kvco (294 MHz/V) and swing fail. That run had an nfet_01v8 enable switch,
which starved the reference to 21.7 uA. With an lvt switch the reference holds 32.9 uA there, and
the operating point (a stand-alone deck in that copy, not kept) shows the cause in the loop itself:

- the 5 V replica sits at vdd less 1.14 V, 0.57 V, in the cold;
- the comparing pair's common source (`ampcs`) then sits at 4 mV, so its sink is in deep triode
  and the loop cannot steer the reference into the tail diode;
- the oscillator draws 0.67 mA before start-up against about 6 mA at the corners.

This is the headroom fault of the note on the starved amplitude loop, back at the coldest and
lowest supply. The comparing pair's inputs must sit higher there, or its sink must work with less
drop.

**ss, 1.71 V, 125 C, passives low.** range_low reads 4.7253 GHz against at most 4.70. The low
capacitors move every band up by about 3 %, and the lowest frequency at the window's edge moves
with them. The bank needs more capacitance in its top band, or a fifth bit.

**ff, 1.89 V, -40 C, passives high.** vco_band_step reads 45.09 MHz against at most 45, in the band
nearest 4.8 GHz. The high capacitors make the bank's steps larger with the same MIM units. A
bank bit split so that the step near 4.8 GHz stays below about 42 MHz would give margin.

At ff, 1.71 V and 125 C every row is met. These misses stay on the pending list with the crossings.

The four crossings ran again at bf8ffeb, with the oscillator, bias and divider netlists unchanged
(`python3 scripts/crossings.py --benches vco`), and every figure came out the same.

## Mending

The oscillator was changed in four steps, each in its own note: the amplitude loop's headroom in
the cold (a PMOS comparing pair), the bank's node drivers in the cold, the start-up overshoot, and
the fixed capacitance. The last is the mend for the two misses of the passives. The fixed 5 V gate
capacitance has 64 fingers instead of 60, which lowers every band by about 1.2 % and shrinks every
step by about 3.6 %, and bit 0's MIM is 3.55 um instead of 3.4 um, which evens out the carries
(the note on the bank's node drivers in the cold).

The `vco` bench at the crossings, run as `scripts/crossings.py` runs it (`signoff sim` on the
project's configuration with the crossing corners added, one bench and one crossing at a time),
on the schematic:

| Row | Limit | ss_cold | ss_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| Commit | | 903715b | b1f2dd9 | b1f2dd9 | b1f2dd9, void |
| range_low (GHz) | at most 4.70 | 4.5070 | 4.5057 | 4.6611 | 4.3757 |
| range_high (GHz) | at least 4.90 | 5.1696 | 5.1716 | 5.1360 | 5.0223 |
| band_overlap (MHz) | at least 10 | 69.06 | 70.08 | 78.65 | 79.40 |
| vco_band_step (MHz) | at most 45 | 39.33 | 39.15 | 26.51 | 39.85 |
| vco_kvco (MHz/V) | 100 to 200 | 152.5 | 159.2 | 137.3 | |
| vco_kvco_step | at least 0.95 | 0.983 | 0.985 | 0.989 | |
| vco_swing (V) | at least 0.5 | 0.562 | 0.534 | 0.631 | 0.693 |
| vco_overstress (V) | at most 0 | -0.140 | -0.140 | -0.144 | +0.157 |

At ff_passives_high the run is void: in the step runs the start at 0.87 V in band 3 lost its time
step at 3.8 ns with the kit varactor's cosh out of range, so the bench printed no figures. The
figures in that column are read from the sweep in its log by the functions of
`benches/vco_post.py`, and are not a sign-off. In short runs of the same start (decks not kept)
the failure came and went with 1 % changes of the tank, so it is a numerical edge of that start
rather than a fault of the circuit. The overstress there is the start-up overshoot of the note on
it, mended at commit 903715b, which has not run at this crossing or at ss_passives_low.
ff_hot_low has not run since bf8ffeb.
