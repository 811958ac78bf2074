# Model: oscillator gain between the held levels

The first model drew each band's tuning curve as a parabola through the three swept points of the
`vco` bench (0.40, 0.85 and 1.30 V). Between the held levels of the gain count (0.65 and 1.05 V)
it read 8 to 12 % less frequency change than the bench's own points at 0.65 and 1.05 V in the band
nearest 4.8 GHz:

| Corner | Band | Bench, 0.65 to 1.05 V | Parabola |
|---|---|---|---|
| tt | 9 | 64.7 MHz | 58 MHz |
| ss | 8 | 56.7 MHz | 52 MHz |
| ff | 9 | 65.0 MHz | 57 MHz |

The gain count D was low by as much, so the pump codes that the logic wrote were three to four
codes high at tt and ff, and at ss four of the seven locking cases wrote the clamp of 31.

**Cause.** The varactor's curve is steepest near the middle of the window and flattens at both
ends. A parabola can bend only one way, so it cannot follow both halves.

**Fix.** The case files now carry five points a band. The two inner points of the band nearest 4.8
GHz are the bench's own (`curve_v065`, `curve_v105`); every other band takes them from that band's
shape, as the same fraction of each half of its own sweep. The model interpolates straight lines
between the points. The logic bench passes at every corner with the new case files (`signoff sim
signoff/clavenn.toml logic --corner tt --out build/runs/model_logic` at e80c749, model figures).
