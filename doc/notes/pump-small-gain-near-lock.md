# Pump: small-signal gain read near zero net charge

The pump bench and the model's fit read the pump's small-signal gain as the slope of net charge
between leads of 30 and 100 ps. A locked loop works within a few picoseconds of zero net charge,
and there the slope is steeper. The dummy steering switches do not turn fully off for pulses as
short as the PFD's reset pulse, so part of the steered current goes to the dummy side, and a longer
pulse turns them further off. The charge therefore grows faster than Icp times the skew near zero,
and beyond about 40 ps the slope falls back towards 1. The slope between 30 and 100 ps missed this,
so the design point and the model's bandwidth and peaking used too low a gain.

**Measure.** Each small-gain chain now sweeps the feedback skew from -50 to +50 ps in 10 ps steps,
one skew a cycle after a coincident start cycle, and the skew is read at the PFD's inputs from the
half-supply crossings. The skew of zero net charge (t0) is interpolated between the two points
either side of it. The gain is the least-squares slope of charge against skew over the points
within 30 ps of t0, over Icp. The measure fails when the charge does not change sign exactly once
in the sweep, when fewer than four points lie within 30 ps of t0, or on a missing or garbled value.
The pump bench (`small_gain_*`, with `small_t0_cNN_ps`) and the fit (`pump_small_gain_cNN_vNNN`,
with `pump_zero_charge_cNN_vNNN_ps`) share one function, so the model's loop takes the same gain.

The sweep decks run with trtol 2, as the offset decks do. In a deck of the bench's chain at ff,
code 17 and trim 31, trtol 7 read 1.398 with 1.5 ps of scatter between neighbouring points, while
trtol 2 read 1.379 and trtol 1 read 1.376.

## Figures

Small-signal gain at 0.85 V, slope between 30 and 100 ps / slope within 30 ps of zero charge, with
t0 in ps, schematic with wire loads, each corner at its own trim (rtrim 13 at tt, 0 at ss, 31 at ff):

| Code | tt | ss | ff |
|---|---|---|---|
| 12 | 1.116 / 1.285 (7.2) | 1.172 / 1.284 (10.4) | 1.054 / 1.410 (3.1) |
| 17 | 1.102 / 1.255 (5.9) | 1.167 / 1.255 (10.5) | 1.038 / 1.374 (1.7) |
| 22 | 1.099 / 1.230 (5.0) | 1.166 / 1.235 (10.5) | 1.037 / 1.353 (1.0) |
| 28 | 1.092 / 1.213 (4.6) | 1.169 / 1.218 (10.5) | 1.029 / 1.335 (0.5) |

The gain near lock is 4 to 34 % above the old reading, most at ff, and it now falls with the code
at ss too. The other figures of the bench read as before (pump_charge_gain 0.9562, 0.9513 and
0.9501 and pump_code_settle 58.3, 90.8 and 61.6 ns at tt, ss and ff).

## Model bench

The fit reads the same measure at ff: 1.434, 1.364 and 1.331 at codes 12, 20 and 28 at 0.85 V,
and 1.359 and 1.369 at code 20 at 0.62 and 0.95 V, with t0 between 0.5 and 2.9 ps. The model bench
at ff then reads a bandwidth of 4.80 to 5.30 MHz over 147 to 153 MHz, with loop gains of 1.38 to
1.42, and a peaking of 1.26 dB. Row bandwidth_high (at most 5 MHz) misses, which is the gain excess
of the pump now seen by the model, not a fault of the measure.

## CPU time

User plus system time of `signoff sim signoff/clavenn.toml pump --corner C` under the shell's
`time`, in seconds, one run at a time on a shared machine:

| | tt | ss | ff |
|---|---|---|---|
| before | 103 | 93 | 140 |
| after | 165 | 154 | 186 |

Each small chain now simulates 12 cycles at trtol 2 instead of 5 at trtol 7. The fit runs five such
chains (codes 12, 20 and 28 at 0.85 V and code 20 at 0.62 and 0.95 V) in place of the four short
ones, and the chain at code 20 keeps its leads of 30 to 600 ps for the pump model. The fit's pump
part took 152 s of CPU at ff, and the whole model bench 468 s of user plus system time.

Runs: before, the commands above on the tree of commit 3d0bd10; after, the same at commit 2532229,
and `signoff sim signoff/clavenn.toml model --corner ff` at commit 2532229.
The trtol comparison was a stand-alone deck of the bench's chain on the ff header and cells of the run before (not
kept).
