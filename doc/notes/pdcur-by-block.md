# Power-down current by block

The `pdcur` deck holds the whole top level in power-down as the logic drives it and runs the
reference at 153 MHz, the top of its range, through a kit buffer and 50 ohm. The row reads the
current of the four IP supplies averaged over two reference cycles. The table splits it by block
with `benches/pdcur_blocks.py`, which reruns the deck that signoff wrote with each block of the top
level on its own supply (totals agree with the row within 0.02 uA).

Static is the operating point with the reference low; the other columns are the averages with the
reference running. All figures are in uA, schematic with wire loads.

| Block | tt | ss | ff |
|---|---|---|---|
| refbuf (logic copy toggling) | 9.131 | 8.821 | 9.518 |
| pfd | 0.004 | 0.071 | 0.001 |
| cp | 0.074 | 2.233 | 0.008 |
| bias | 0.001 | 0.017 | 0.000 |
| lpf | 0.005 | 0.246 | 0.001 |
| rccal | 0.001 | 0.025 | 0.000 |
| vco | 35.22 | 29.29 | 43.49 |
| iqdiv | 0.003 | 0.051 | 0.001 |
| iqbuf | 0.013 | 0.238 | 0.003 |
| tspc16 | 0.008 | 0.154 | 0.001 |
| Total (pd_current) | 44.46 | 41.14 | 53.03 |
| Static total | 35.33 | 32.37 | 43.51 |

Before the filter's head switch and the smaller logic copy (ip/lpf.sp and ip/refbuf.sp of a90a482)
the totals were 47.16, 51.89 and 55.16 uA: the filter drew 0.80, 9.07 and 0.11 uA and refbuf 11.05,
10.75 and 11.54 uA.

With every band, pump, trim and I/Q trim input high instead of at its reset value (codes a register
can force) the total at ss reads 41.28 uA, 0.14 uA more.

What is left is the oscillator's mid-supply divider, which has no enable yet (29 to 43 uA, most at
ff where the xhigh_po resistors are lowest and the supply highest), and the logic copy of the
reference, which must run. The pump's leakage at ss and 125 C is 2.2 uA. The row misses at ff
until the divider is switched off with the oscillator.

Runs, at commit 57eef69: `signoff sim signoff/clavenn.toml pdcur --corner C --out
build/runs/pdown_pdcur_C`, then `python3 benches/pdcur_blocks.py
build/runs/pdown_pdcur_C/spec/pdcur/C/run.sp`, for C in tt, ss and ff; the forced codes are the same deck at ss with those inputs at the supply. About 9 s of CPU a corner
for the bench, 13 s at ff, and 7 to 8 s for the split.
