# Oscillator at the crossings

The `vco` bench ran at the four crossings at e70c248 (runs `/work/runs/lead2/cross/vco_runs/*`).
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

The supply-independent reference (`ip/vref.sp`) holds its current within 0.5 % at this crossing and
would take out the first suspect once it is wired in. The start-up margin of the pair at this
crossing must then be measured before the other two are changed.

**ss, 1.71 V, 125 C, passives low.** range_low reads 4.7253 GHz against at most 4.70. The low
capacitors move every band up by about 3 %, and the lowest frequency at the window's edge moves
with them. The bank needs more capacitance in its top band, or a fifth bit.

**ff, 1.89 V, -40 C, passives high.** vco_band_step reads 45.09 MHz against at most 45, in the band
nearest 4.8 GHz. The high capacitors make the bank's steps larger with the same MIM units. A
bank bit split so that the step near 4.8 GHz stays below about 42 MHz would give margin.

At ff, 1.71 V and 125 C every row is met. These misses stay on the pending list with the crossings.

The four crossings ran again at bf8ffeb, with the oscillator, bias and divider netlists unchanged
(runs `/work/runs/lead/cross_vco/*`), and every figure came out the same.
