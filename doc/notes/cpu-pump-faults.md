# CPU time of the pump faults: offset and dummy error on benches of their own

The dummy-sense fault (`tests/faults/cp_dummy_sense.patch`) has two entries, one that must fail
`pump_offset` and one that must fail `pump_dummy_error`. A fault reruns its row's bench at every
corner, so each entry ran the whole `pump` bench three times, about 12 CPU minutes for the pair,
while the offset row reads six of the bench's eighteen decks and the dummy row one DC deck.

## What changed

`benches/pump.py` now serves three benches, chosen by its argument:

| Bench | Command | Decks | Rows |
|---|---|---|---|
| `pump` | `python3 benches/pump.py` | rccal trim, DC of every code and the idle pump, code settling, alignment, charge gain, small signal | pump_charge_gain, pump_code_settle |
| `pump_offset` | `python3 benches/pump.py offset` | rccal trim, DC of codes 13 and 17 and the idle pump, alignment, the six offset chains | pump_offset |
| `pump_dummy` | `python3 benches/pump.py dummy` | rccal trim, DC of the idle pump | pump_dummy_error |

The decks are the same text as before. The rows keep their names and limits, and their figures
keep their names (`pump_offset.offset_ps`, `pump_dummy.dummy_error_mv`). The offset bench runs the
DC decks of its two codes and the idle pump again, since the offset is taken against the static
current at each level and the pump's own output capacitance. The design-point script and the case
writer read only figures that stay in `pump`.

## Measurements

Schematic, `signoff sim signoff/clavenn.toml BENCH --corner tt -j 1` under `/usr/bin/time -v`,
user plus system time. Before is the `pump` bench at a90a482, after the three benches at 62a4fe6.

| Figure (tt) | Before | After |
|---|---|---|
| pump_charge_gain | 0.95821 | 0.95821 (`pump`) |
| pump_code_settle | 58.3128 ns | 58.3128 ns (`pump`) |
| pump_offset | 7.71647 ps | 7.71647 ps (`pump_offset`) |
| pump_dummy_error | 0.00915787 mV | 0.00915787 mV (`pump_dummy`) |
| feedback wait | 118.18 ps | 118.18 ps (both) |

At ss and ff the new benches read pump_offset 9.76526 and 6.99498 ps and pump_dummy_error
0.00896756 and 0.00836074 mV, run J's 9.765, 6.995, 0.0090 and 0.0084 (the same commands with
`--corner ss` and `--corner ff`, 49.7 and 67.8 s for `pump_offset`, 6.1 and 7.0 s for
`pump_dummy`).

| Run (tt) | Before | After |
|---|---|---|
| `pump` | 119.8 s | 86.6 s |
| `pump_offset` | | 54.9 s |
| `pump_dummy` | | 6.6 s |
| The three together | 119.8 s | 148.1 s |

The fault runs are `signoff run signoff/clavenn.toml --only =spec --items=ROW -j 1` on a copy of
62a4fe6 with the patch applied, the selection that the faults check makes:

| Fault | Row | Read with the fault | CPU |
|---|---|---|---|
| cp_dummy_sense_level | pump_dummy_error | 1280.1 to 1346.7 mV at the three corners (at most 1) | 19.4 s |
| cp_dummy_sense | pump_offset | 1183.9 to 1493.1 ps at the three corners (at most 10), as in run J | 166.8 s |

The `pump` bench at a90a482 took 119.8, 110.3 and 134.0 s at tt, ss and ff, so each of the two
faults cost about 364 s before, 728 s together. They now cost 186 s together, and the main run
costs about 85 s more for the decks that the offset and dummy benches repeat, a net saving of about
7.5 CPU minutes a sign-off run.
