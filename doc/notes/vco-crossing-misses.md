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
