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

At the crossings it is 0.62 % (ss_cold), 0.42 % (ff_passives_high), -0.61 % (ss_passives_low) and
-1.59 % (ff_hot_low). At ff, 1.71 V and 125 C the comparator trips 17 ns early, with vs 9.5 mV
above the threshold: the tail and the second stage's load mirror the same diode at different
drain voltages, and at 125 C the first stage's gain is too low to hide it. The logic's count
target is set at tt, so the lag's spread is what matters; tau2 still lands 2.2 % long there.
That crossing misses the 1 % budget of the sensor's comparator.

Runs: `signoff sim signoff/clavenn.toml rccal --corner tt|ss|ff` and
`python3 scripts/crossings.py --benches rccal` at commit f6426ee.
