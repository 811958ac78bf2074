# Model against transistors: the old case files miss the phase step by 65 to 145 %

The lock bench now runs the whole transistor loop from its preset (to settling at tt, 15 reference
cycles at ss and ff) and the real-number pfd, pump, filter, oscillator and divider models from the
same preset (band, pump code, trim, control voltage and a 540 ps reference lead), and prints
`step_err_pct`, the largest difference of the feedback error per reference cycle in % of the step.
The case file is meant to come from the model's fit at the corner. Before that fit existed we ran
the bench with the case files written from old block logs (`tests/cases/logic_<corner>.case`,
oscillator of acd7bb1), which gave:

| Corner | Band, code, trim | Model at the preset vctrl | step_err_pct |
|---|---|---|---|
| tt | 7, 16, 13 | 4.860 GHz at 0.805 V | 114.6 % |
| ss | 7, 26, 0 | 4.837 GHz at 0.707 V | 65.5 % |
| ff | 6, 15, 31 | 4.868 GHz at 0.742 V | 144.0 % |

**Cause.** The old case files' tuning curves. At the control voltage where the transistor preset
finds 4.8 GHz, the model's band runs 37 to 68 MHz fast, so the model sees a frequency step of
about 1 to 2 MHz at the feedback clock on top of the phase step and crosses zero by the sixth to
eighth cycle, while the transistors pull in smoothly. The pump and filter values are not what dominates.
We replaced only the chosen band's five curve points in a copy of each case file and ran the model
again against the same transistor runs:

| Corner | Old curve, moved to 4.8 GHz at the preset | Transistor preset's own curve |
|---|---|---|
| tt | 3.4 % | 4.4 % |
| ss | 10.1 % | 2.3 % |
| ff | 3.1 % | 5.4 % |

The preset reads its curve at 0.65, 0.85, 1.05 and 1.30 V only, so the 0.40 V point was carried
on from the 0.65 to 0.85 V slope. What is left differs by corner. At ss the old curve's 0.85 to
1.05 V slope (147 MHz/V against the transistors' 95) matters, because vctrl rises by about 90 mV over the 15 cycles
(0.736 to 0.827 V in the transistor run). At ff the model pulls in 22 ps in the first cycle where
the transistors pull in 37 ps, and with the pump currents 10 % higher it reads 2.3 %, so the fitted
pump gain at the code sets the last few percent there.
The model's 1 ns refresh moves the figure by about 1 point (100 ps gives 3.0 % at ss and 6.7 % at
ff).

**Fix.** The lock bench takes its case file from the model's fit at the same corner and commit
(`case_for_corner`). The old files are used only through the bench's `--development-case`
option, which the sign-off entry never passes.

Runs (schematic with wire loads, and the model in Icarus): `signoff sim signoff/clavenn.toml lock
--corner C`, with the bench's command given `--development-case tests/cases/logic_C.case` in an
uncommitted copy of the configuration. tt at 6a647e2 (lock_typical_start 540.04 ps, phase 17.23 ps,
period 0.864 ps, as run N); ff at 5cc79c1; ss at 52bfd2b. The second table comes from
`model/step_run.py` run again on those runs' own transistor edges with the changed case files, by
a development script that is not committed.

CPU of the bench, `/usr/bin/time` around `signoff sim`, on a machine shared with other work:

| Corner | Whole bench | Preset | Loop run and short run |
|---|---|---|---|
| tt | 1447 s | 71 s | about 1370 s (580 ns) |
| ss | 434 s | 75 s | about 355 s (103 ns) |
| ff | 448 s | 76 s | about 370 s (103 ns) |

The model run takes under a second. The model's fit adds its own decks to these.
