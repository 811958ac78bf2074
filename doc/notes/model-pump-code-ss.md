# Model: pump code at its clamp at ss

With the earlier register default KCODE = 1700, the logic set the pump code to
clamp(round(1700 / D) - 9, 0, 31). In the model with the ss case file, D was 41 to 46 in the bands
that calibration picks, so the codes were 28 to 31, and 31 (32.5 before the clamp) with band 15.

| Reference | Band | D (model) | Code written, KCODE 1700 |
|---|---|---|---|
| 147 MHz | 11 | 42.8 | 31 |
| 150 MHz | 8 | 46.4 | 29 |
| 153 MHz | 6 | 45.9 | 28 |
| 143.2 MHz (band 15 counts 2048 at 0.85 V) | 15 | 41.0 | 31 |

**Cause.** The ss oscillator gains less between 0.65 and 1.05 V than the first design point
assumed, and the lower bands gain less again, as df/dV falls with f.

**Fix.** The design point was redone from the trimmed benches at ss, which gives KCODE 1319, and
that is now the register's reset value. The pump reference is trimmed with the filter's R, so the
model scales the pump unit by 1 / (1 + 0.0239 rtrim) from its value at trim code 0.

| Corner | Codes written (all lock cases) | At 150 MHz: band, code, rtrim |
|---|---|---|
| tt | 13 to 16 | 9, 15, 12 |
| ss | 17 to 23 | 8, 19, 0 |
| ff | 12 to 14 | 10, 14, 30 |

Every ss code is now inside the DAC with margin on both sides.

Runs (model figures): before, `signoff sim signoff/clavenn.toml logic --corner tt --out
build/runs/model_logic` at e80c749; after, the same command at 9c77630 (the ss lines of its log).
