# Pump: offset and small-signal gain over the codes calibration writes

The pump's offset row and the design point's small-signal gain were read at codes 13 and 17, the
codes calibration wrote with an earlier oscillator. With the present oscillator calibration writes
about 15 to 20 at tt, 24 to 26 at ss and 16 to 18 at ff, so the part ran at codes that no row read.
Both are now read at codes 12, 17, 22 and 28, a fixed spread that holds every one of those codes,
and the worst over them is taken. The offset is also worst over vctrl at 0.40, 0.85 and 1.30 V.

## Offset by code

Static offset in ps at vctrl 0.40 / 0.85 / 1.30 V, schematic with wire loads, each corner at its
own time-constant trim (rtrim 13 at tt, 0 at ss, 31 at ff):

| Code | tt | ss | ff |
|---|---|---|---|
| 12 | 7.17 / -8.24 / -0.87 | 9.81 / -9.76 / 4.86 | 6.85 / -3.48 / 3.22 |
| 17 | 7.20 / -6.24 / -0.75 | 9.66 / -9.68 / 3.60 | 6.99 / -1.63 / 3.22 |
| 22 | 7.05 / -4.99 / -0.71 | 9.32 / -9.62 / 2.58 | 6.62 / -0.40 / 3.27 |
| 28 | 6.70 / -4.46 / -0.94 | 8.81 / -9.48 / 1.24 | 6.32 / 0.37 / 3.19 |
| pump_offset (at most 10 ps) | 8.24 | 9.81 | 6.99 |

The row is met at every code and corner. The worst case is code 12 at ss and 0.40 V, 0.19 ps inside
the limit. Between codes 22 and 28, which hold the codes ss calibration writes, it stays within
9.6 ps. The offset moves slowly with the code at every level. A first run at codes 12, 16, 20, 24 and 28 gave the same
figures at 12 and 28, and its largest change between neighbouring codes was 1.65 ps over four codes
(tt, 0.85 V, codes 12 to 16), about 0.4 ps a code. Four codes therefore miss no peak between them
by more than a fraction of a picosecond, and they cost 13 to 35 % less CPU than five.

## Small-signal gain by code

Slope of the delivered charge between 30 and 100 ps of lead at 0.85 V:

| Code | tt | ss | ff |
|---|---|---|---|
| 12 | 1.116 | 1.172 | 1.054 |
| 17 | 1.102 | 1.167 | 1.038 |
| 22 | 1.099 | 1.166 | 1.037 |
| 28 | 1.092 | 1.169 | 1.029 |
| small_gain_min | 1.092 | 1.166 | 1.029 |

The design point takes the ss figure, 1.166 at code 22, against 1.165 before (codes 13 and 17). The
other pump rows read as before: pump_charge_gain 0.9562, 0.9513 and 0.9501 and pump_code_settle
58.3, 90.8 and 61.6 ns at tt, ss and ff.

## CPU time

User plus system time of `signoff sim signoff/clavenn.toml BENCH --corner C -j 1` under
`/usr/bin/time -v`, in seconds, one run at a time on a shared machine:

| Bench | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| pump_offset | 73 / 123 | 60 / 100 | 80 / 181 |
| pump | 102 / 138 | 87 / 124 | 139 / 149 |

With five codes pump_offset took 166, 154 and 207 s. The dummy-sense fault reruns pump_offset at
every corner, so it costs about as much again. With the fault applied, pump_offset at ss read
1243 ps and pump_dummy 1280 mV.

Runs: before, the commands above at c2c9edf. After, the same at 000caa2 (the bench as it stands).
Five codes at c6cc44b. The fault runs were the same commands at ss on a copy of 71a4416 with
`tests/faults/cp_dummy_sense.patch` applied.
