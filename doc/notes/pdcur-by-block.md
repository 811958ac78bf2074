# Power-down current by block

The `pdcur` deck holds the whole top level in power-down as the logic drives it and runs the
reference at 153 MHz, the top of its range, through a kit buffer and 50 ohm. The row reads the
current of the four IP supplies averaged over two reference cycles. The table splits it by block
with `benches/pdcur_blocks.py`, which reruns the deck that signoff wrote with each block of the top
level on its own supply (totals agree with the row within 0.01 uA). All figures are in uA,
schematic with wire loads, with the reference running.

| Block | tt | ss | ff |
|---|---|---|---|
| refbuf (logic copy toggling) | 9.131 | 8.821 | 9.518 |
| pfd | 0.004 | 0.068 | 0.001 |
| cp | 0.074 | 2.233 | 0.008 |
| bias (with the bandgap) | 0.002 | 0.036 | 0.000 |
| lpf | 0.005 | 0.246 | 0.001 |
| rccal | 0.001 | 0.025 | 0.000 |
| vco | 0.061 | 0.936 | 0.007 |
| iqdiv | 0.003 | 0.051 | 0.001 |
| iqbuf | 0.013 | 0.238 | 0.003 |
| tspc16 | 0.008 | 0.126 | 0.001 |
| Total (pd_current) | 9.302 | 12.79 | 9.541 |
| Static, reference low | 0.174 | 4.025 | 0.024 |

Almost all of it is the logic copy of the reference, which must run so that the logic's clock and
SPI port stay alive, and the rest is leakage at ss and 125 C, most of it the pump's lvt devices.
With every band, pump, trim and I/Q trim input high instead of at its reset value (codes a
register can force) the total at ss read 0.14 uA more, on the oscillator of a90a482.

The row first missed. With the oscillator's mid-supply divider always on (29.3, 35.2 and 43.5 uA
at ss, tt and ff), the filter's ladder open at one end only and the logic copy at its former size,
the totals were 47.16, 51.89 and 55.16 uA at tt, ss and ff: the filter drew 0.80, 9.07 and 0.11 uA
and refbuf 11.05, 10.75 and 11.54 uA (the notes on the filter's and the reference buffer's
power-down current). With our two changes and the divider still on they were 44.46, 41.14 and
53.03 uA. The divider now opens while the oscillator is disabled.

Runs, schematic: `signoff sim signoff/clavenn.toml pdcur --corner C --out build/runs/pdown_pdcur_C`,
then `python3 benches/pdcur_blocks.py build/runs/pdown_pdcur_C/spec/pdcur/C/run.sp`, for C in tt,
ss and ff, at commit 6bcebb5 for the table, at 57eef69 for the totals with the divider on, and at
57eef69 with ip/lpf.sp and ip/refbuf.sp of a90a482 for the first totals. The forced codes are the
deck of c2ba06b at ss with those inputs at the supply. The bench takes 10 to 13 s of CPU a corner
and the split 9 to 12 s.
