# Start-up deck: power-up from zero supplies

The `vco_start` deck used to find an operating point with en low and start the oscillator from
en. At tt and -40 C that operating point failed Newton, and the gmin stepping that followed drove
the kit varactor's log(cosh) term out of range, so one of the six runs was void (the note on the
start-up deck's operating point). No run showed the bandgap and the oscillator coming up from the
supply, which is how the part starts.

The deck now has no operating point. It runs from zero on every node (`uic`) as the supply rises,
in bands 0, 8 and 15, at every corner and at -40 and 125 C:

| Part | In the deck |
|---|---|
| Supplies | one source ramped from 0 to the corner's vdd over 1 us, into the oscillator, divider, bias and logic supplies through 1 ohm each |
| Bias and bandgap | bias_pd low from the start, so the bandgap starts from the ramp; the pump's reference input loads ibias |
| Sequencer | vref_ok into two kit dfrtp_1 flip-flops (the synchroniser) and a third (the state register), clocked by a 75 MHz clock with 100 ps edges through 100 ohm and a kit clkbuf_2; reset held until the ramp ends; en and div_en from kit buf_2 cells on the state flop |
| vctrl | 0.85 V ramped with the supply, through 500 ohm (ladder tap and hold switches) onto C1, 18 kit MIM units as in the filter |
| Band | static logic levels ramped with the supply |
| Loads | the divider as before, now enabled by div_en as the sequencer does |
| Noise | the 50 aC kicks every nanosecond, from the clock edge that raises en |

The rows keep their definitions: the start time runs from en crossing half the supply to the
first crest of outp at 90 % of its swing, and the swing is read 57 to 60 ns after en.

A 1 us ramp is faster than a board regulator's soft start. It keeps the power-up cheap, and in
every run the supply had settled before vref_ok rose (at 1.13 to 1.59 us). With a ramp longer than the bandgap's ready timer
vref_ok could rise before the supply settles, and with bias_pd held low that case is left to
the system's reset, which holds bias_pd high until three cycles after it is released.

## Numerical problems met

- ngspice sets its largest time step when a transient starts or resumes, from the step or from
  a fiftieth of the span with `set nostepsizelimit`. Without a 5 ps limit the tank does not
  start: the old deck at tt and 125 C in band 15 with `tran 1n 61n` read 0.14 mV of swing at
  60 ns, against 0.732 V at 5 ps. A limit of 5 ps over the whole power-up would cost about twenty
  times the start itself. The deck therefore runs with `nostepsizelimit` set up to 0.2 ns before
  the clock edge that raises en, then clears it and resumes at 5 ps. On a small RC deck the
  resumed run took the 10000 steps of 5 ps that its span needs, so the limit is read
  again on resume.
- Below about 0.7 V of supply Newton failed on one time point in four, and the run took 144 CPU s
  and 161838 iterations (4276 points accepted, 1239 rejected) to reach vref_ok at tt and -40 C,
  110 s of it below 0.72 V. Only the three flip-flops together cause it: without the logic cells
  the first 100 ns took 471 iterations against 26691, and any one or two of the flops alone
  took 430 to 438. A shunt of 10 Gohm on every node (`rshunt`, 0.18 nA at 1.8 V) cut the run to
  vref_ok to 5110 iterations and 5.1 s. vref_ok moved from 1278.3 to 1275.3 ns in band 8 and
  sync2 rose on the same clock edge.
- The kicks must start at en, and en follows from the run. An `alter` of the kick source's pulse
  in a paused run set its new delay but not its period (on a test deck the current rose at the
  new delay and stayed on). Each band therefore runs twice: a first run to the synchroniser's
  second flop gives the edge that raises en, and the second run, with the kicks placed on that
  edge, follows the same path up to there.

| Deck option tried | Effect |
|---|---|
| no step limit (`tran 1n 61n`, old deck, tt, 125 C, band 15) | tank does not start, 0.14 mV |
| 20 ps limit (`tran 20p 61n 0 20p`, same) | 20.44 ns and 0.7319 V against 19.24 ns and 0.7323 V at 5 ps |
| no step limit over the power-up and the start (tt, -40 C, band 8, no kicks) | 198 CPU s to 1.6 us, 19000 of 23350 points after en |
| default gmin, 0 to 400 ns of the power-up (tt, -40 C, band 8) | 143349 iterations, 110 s |
| `gmin=1e-10`, same span | 152570 iterations, 120 s |
| `rshunt=1e12`, same span | 155328 iterations, 121 s |
| `rshunt=1e11`, same span | 151921 iterations, 119 s |
| `rshunt=1e10`, same span | 389 iterations, 0.4 s (kept) |
| `alter` of the kick pulse after a `stop` | delay taken, period not; two runs a band instead |
| 5 ps from the synchroniser's second flop (one logic cycle before en) | tt 380 CPU s for both temperatures; figures within 0.001 ns and 0.5 mV of the kept deck |
| 5 ps from 0.2 ns before the clock edge that raises en | kept; tt 394 CPU s in the same shared session, so the saving of up to 13 ns at 5 ps a band is lost in the machine's spread |

The option runs were copies of the decks that `signoff sim signoff/clavenn.toml vco_start
--corner tt --at temp=-40` wrote for earlier states of this deck, with the circuits of commit
c2c9edf (schematic, copies not kept). The old deck's runs were copies of the deck of c2c9edf at
125 C, and the run from the second flop was `signoff sim` at tt on this deck with the fine span
starting at that flop (not committed).

## Results

`signoff sim signoff/clavenn.toml vco_start --corner tt|ss|ff -j 1` at commit 5c33a86,
schematic with wire loads. Each cell is the worst of bands 0, 8 and 15.

| Run | swing (V, at least 0.5) | start (ns, at most 320) | vref_ok (us) | en after vref_ok (ns) | vvar short of the bandgap at en (V) |
|---|---|---|---|---|---|
| tt, -40 C | 0.687 (band 15) | 10.25 (band 15) | 1.275 to 1.365 | 32.8 to 40.4 | 0.31 to 0.35 |
| tt, 125 C | 0.686 (band 15) | 15.51 (band 15) | 1.378 to 1.380 | 27.2 to 40.3 | 0.083 to 0.087 |
| ss, -40 C | 0.623 (band 15) | 13.36 (band 15) | 1.395 to 1.523 | 29.8 to 37.9 | 0.33 to 0.39 |
| ss, 125 C | 0.598 (band 15) | 21.90 (band 15) | 1.583 to 1.587 | 32.0 to 35.7 | 0.082 to 0.083 |
| ff, -40 C | 0.746 (band 15) | 7.68 (band 15) | 1.135 to 1.152 | 30.7 to 40.1 | 0.34 to 0.37 |
| ff, 125 C | 0.737 (band 15) | 11.56 (band 15) | 1.194 to 1.200 | 31.7 to 38.2 | 0.090 to 0.092 |

All six runs are measured and both rows are met in each. The operating-point deck read 0.732 V
and 19.2 ns at tt and 125 C, 0.630 V and 24.1 ns at ss and 0.774 V and 14.9 ns at ff (run N);
the power-up starts sooner, with vvar still rising and the kicks placed on en.

en rises two to three logic cycles after vref_ok, as the synchroniser and state register give.
The bandgap circuit is the same in every band, yet vref_ok moves by up to 130 ns between bands
at -40 C: the core leaves its zero-current state from sub-nA currents during the ramp, so its
start depends on the time steps, which the rest of the deck sets.

CPU, user and system time of the whole call for both temperatures: tt 394 s, ss 403 s, ff 308 s
(the machine was shared, so these vary). That is 2.6 to 3.4 minutes a temperature, against 1.2 to
1.4 for the operating-point deck. Of each band's cost the 60 ns at 5 ps is the larger part; the
two power-ups to vref_ok take about 5 s each.

## Still open

vvar lags the bandgap when en rises: 0.31 to 0.39 V short at -40 C and 0.08 to 0.09 V at 125 C.
The varactor bias buffer charges its 30 pF filter capacitor at about 1 V/us (its 44 uA tail gives
at most 1.5 V/us), and the bandgap's ready timer does not wait for it. At that rate vvar arrives
about 0.35 us after en, before the logic's first count 40 cycles (0.53 us) after en, and both
rows are met with vvar still moving. The tank's frequency drifts with vvar until then. This bench
stops 60 ns after en and does not read when vvar settles.
