# Time-constant sensor: comparator lag

The sensor's comparator sees vs fall through vdd/3 at about 0.55 mV/ns, so 1 % of the 1.1 us trip
is 11 ns or 6 mV.

- A regular PMOS input pair (w = 10 um, l = 2 um) needed about 1.15 V of Vsg at the 0.6 V
  threshold, which left its tail with 56 mV across it, in triode. The trip came 6.7 % after vs
  crossed the threshold at tt.
- An lvt pair brought the tail into saturation, but at 2.5 uA a side the first stage took 44 ns
  (4.0 %) to swing its output, and 26 ns (2.4 %) at 5 uA.
- With 20 uA a side, and the mirror and second stage at w = 1 um, l = 1 um, the lag is 0.33 % at
  tt, -0.01 % at ss and 0.33 % at ff.

At the crossings that sizing gave 0.62 % (ss_cold), 0.42 % (ff_passives_high), -0.61 %
(ss_passives_low) and -1.59 % (ff_hot_low). At ff, 1.71 V and 125 C the comparator tripped 17 ns
early, with vs 9.5 mV above the threshold. The 1 um by 1 um mirror needed 0.96 V of Vgs there,
which left the input PMOS 0.25 V of Vsd, at the edge of saturation, so the first stage's gain was
too low to hide the second stage's imbalance (its load and the tail mirror one diode at different
drain voltages).

- Mirror and second stage at w = 4 um, l = 1 um: -1.59 % became 0.68 % at ff_hot_low, but the
  larger gate on d2 slowed the trip to 1.19 % at tt and 1.46 % at ss_cold.
- At w = 2 um, l = 0.5 um (the same W/L with a quarter of the gate) the lag is 0.55, 0.48 and
  0.44 % at tt, ss and ff, and 0.60, 0.42, 0.32 and 0.39 % at ss_cold, ff_passives_high,
  ff_hot_low and ss_passives_low.

Runs: `signoff sim signoff/clavenn.toml rccal --corner tt|ss|ff` and
`python3 scripts/crossings.py --benches rccal` at the commit that carries this note.
