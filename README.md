# Clavenn

Clavenn is a 4.8 GHz integer-N charge-pump PLL with an LC oscillator, hard IP on SKY130 for the
transmitter of a 9.6 Gb/s quarter-rate serial link. It runs from 1.8 V (1.71 to 1.89 V) over
-40 to 125 C and turns a 147 to 153 MHz reference into four quadrature clocks of 2.35 to 2.45 GHz.
The loop is set by the design-point method of Lindsey, *Synchronization Systems in Communication
and Control*, sections 4-3 and 4-6, and the pump current of the chosen band is set from the
oscillator gain measured in that band, which keeps the loop at its design point in every band and
corner.

Every analog block is a transistor netlist, and the whole loop is closed in ngspice. At typical
the whole transistor loop locks from a preset phase error; at every corner a settling run (the
transistor PFD, pump, bias and filter around a behavioural oscillator and dividers fitted at that
corner) and ten transistor cycles started in lock serve in place of the whole run.

```
                 +-----+ up/upb +----+       +-----+ vctrl +----------------+   +-------+   +-------+ clk_i_p/n
 ref_clk -[refbuf]-> pfd |------->| cp |------>| lpf |------>| vco + coil (pi)|-->| iqdiv |-->| iqbuf |-> clk_q_p/n
             |   |     |------->|    |       +-----+       +----------------+   +-------+   +-------+
             |   +-----+ dn/dnb +----+ icp[4:0]  ^ hold[1:0]   ^ band[3:0]         ^ trim      | div_clk
             |    ^   ^ pd       ^ ibias          |             | vvar              | bypass    v
             |    |   +----------|----------------|-------------|-------------------|------[tspc16 /16]
             |    fb_clk      [bias]--------------|-------------+                   |      gate, state[3:0]
             +--> ref_logic (control logic: sequencer, band search, pump table, lock)
```

## Results

Every figure names its run. "Schematic" means the transistor netlists in `ip/` with junction areas
and estimated wire loads (`cw_*`); no block is drawn yet, so nothing here is from an extracted
layout, and the model rows are not built yet. Run G is the sign-off run (`.ci/run`, with an empty
HOME) of a clean clone at commit d1bffed, whose netlists and benches are those of this commit
(later commits change documents and the pending list only). Run F is the same sign-off run of
ea335c0, before the block benches moved to KLU, with the same figures to the printed digit, and
run E that of commit 502b132, before the changes to the pump, ten-cycle and preset benches. Run B is the `vco` bench at tt as
`scripts/plot_tuning.py` runs it at b8c2b9a; the oscillator's netlist has not changed since, and
run G gives the same figures to the last digit.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Lowest frequency in the window (range_low) | at most 4.70 GHz | 4.579 | 4.526 | 4.624 | `vco`, G, schematic |
| Highest frequency in the window (range_high) | at least 4.90 GHz | 5.173 | 5.185 | 5.135 | `vco`, G, schematic |
| Smallest band overlap (band_overlap) | at least 10 MHz | 95.0 | 71.2 | 96.7 | `vco`, G, schematic |
| Largest band step near 4.8 GHz (vco_band_step) | at most 45 MHz | 36.3 | 42.7 | 28.0 | `vco`, G, schematic |
| Kvco at 0.85 V, band nearest 4.8 GHz (vco_kvco) | 100 to 200 MHz/V | 170.6 | 147.0 | 173.0 | `vco`, G, schematic |
| Step Kvco over static (vco_kvco_step) | at least 0.95 | 0.980 | 0.981 | 0.976 | `vco`, G, schematic |
| Single-ended tank swing (vco_swing) | at least 0.5 V | 0.670 | 0.580 | 0.723 | `vco`, G, schematic |
| Worst excess over a device rating (vco_overstress) | at most 0 V | -0.106 | -0.143 | -0.011 | `vco`, G, schematic |
| Oscillator load on vctrl | | 0.44 pF | 0.37 pF | 0.51 pF | `vco`, G, schematic |
| Pump charge gain, worst of 30 to 600 ps and codes 0, 14, 31 (pump_charge_gain) | at least 0.95 | 0.938 open | 0.955 | 0.892 open | `pump`, G, schematic |
| Pump static offset over 0.40 to 1.30 V (pump_offset) | at most 10 ps | 7.8 | 9.8 | 7.1 | `pump`, G, schematic |
| Pump code write settled to 2 % (pump_code_settle) | at most 300 ns | 55 | 108 | 75 | `pump`, G, schematic |
| PFD reset pulse (pfd_reset) | 100 to 200 ps | 147.0 | 187.5 | 114.5 | `pfd`, G, schematic |
| Reference edge into the PFD (refbuf_edge), delay (refbuf_delay) | at most 60 ps, 250 ps | 29.2, 109.5 | 35.4, 142.2 | 24.6, 88.1 | `refbuf`, G, schematic |
| Highest count frequency of the /16 (tspc16_fmax) | at least 2.7 GHz | 4.18 | 3.68 | 4.71 | `tspc16`, G, schematic |
| Highest toggle frequency of the CML /2 (iqdiv_fmax) | at least 5.4 GHz | 8.9 | 7.4 | 9.2 | `iqdiv_fmax`, G, schematic |
| Highest clock of every converted output (iqbuf_fmax) | at least 5.4 GHz | 8.0 | 6.0 | 8.8 | `iqbuf_fmax`, G, schematic |
| Held filter level error, settling (lpf_hold_level, lpf_hold_settle) | at most 10 mV, 200 ns | 2.4, 69 | 2.9, 96 | 1.6, 48 | `lpf`, G, schematic |
| Reference moves for 90 mV of supply (vref_supply_v, vref_supply_i) | at most 3 mV, 1 % | 0.30, 0.10 | 1.35, 0.04 | 0.85, 0.12 | `vref`, G, schematic |
| Reference start-up from pd (vref_startup) | at most 1000 ns | 612 | 752 | 504 | `vref`, G, schematic |
| Settling run start error (lock_start) | at least 500 ps | 540.1 | 540.1 | 539.7 | `settle`, G, transistor PFD, pump, bias and filter with a fitted behavioural oscillator |
| Settling run phase error, last ten cycles (lock_phase) | at most 30 ps | 2.4 | 5.4 | 1.0 | `settle`, G, as above |
| Settling run period error, last ten cycles (lock_period) | at most 5 ps | 0.43 | 0.57 | 0.03 | `settle`, G, as above |
| Oscillator cycles in each of ten reference cycles (lock_cycles_count) | exactly 32 | 32 | 32 | 32 | `cycles`, G, schematic |
| Sign of the pump's correction for a 40 ps lead (lock_cycles_correction) | +1 | +1 | +1 | +1 | `cycles`, G, schematic |
| Power in lock, outputs loaded (power) | at most 36 mW | 27.74 | | | `cycles`, G, schematic |
| Whole loop, start error (lock_typical_start) | at least 500 ps | 540.0 | | | `lock`, G, schematic, every block on transistors |
| Whole loop, phase error over the last ten cycles (lock_typical_phase) | at most 30 ps | 2.5 | | | `lock`, G, schematic |
| Whole loop, period error over the last ten cycles (lock_typical_period) | at most 5 ps | 0.45 | | | `lock`, G, schematic |

The ten-cycle bench counts the oscillator cycles between feedback edges moved midway between tank
edges. At ff the feedback edge falls within 2 ps of a tank edge, and the earlier count, from one
feedback edge to the next, read 31 once in run E while the divider divided by 32 throughout (the
note on the ten-cycle run at ff). Runs F and G read 32 in all ten periods at every corner.

The whole transistor loop at tt (run E, band 10, pump code 20, preset vctrl 0.909 V) pulls in from
540 ps and ends at 2.5 ps after 660 ns, with vctrl at 0.906 V (`doc/plots/lock_transient.png`,
drawn by `scripts/plot_lock.py --replot` from the waveform of run E's lock run, copied into the
script's run folder; without `--replot` the script starts the run itself). Run G, on the same
netlists, gives the same start, phase and period errors (540.0, 2.5 and 0.45 ps).

In the ten-cycle runs the power splits at tt as 10.1 mW oscillator, 5.8 mW dividers, 8.9 mW output
converters and drivers, and 2.9 mW reference buffer, PFD, pump, bias and filter (run G); the whole
is 24.1 mW at ss and 32.7 mW at ff.

The loop's gain near lock over the design point is the pump's delivered charge gain at the preset
code (1.006 at code 14 and 300 ps, run G at tt) times the oscillator's gain at the loop's
frequencies over its static slope (0.980, run G), so 0.99 at tt before the DAC's rounding of the
pump code (up to 2 % at code 20).

Run G took 66 minutes on 8 cores and 224 minutes of CPU, above the 180 that would fit a 2-core
machine (run F, before the block benches moved to KLU, took 63 and 243). The benches of one corner
share one oscillator preset (the note on the shared preset), the `pump` bench runs a deck per chain
(the note on its CPU time), and the block benches run on KLU (the note on their CPU time). From the
folders' times and the benches' own CPU figures in run G, the `vco` bench takes about 16 CPU
minutes a corner, the whole transistor lock run at tt about 60 with its preset, the `settle` bench
11 and 13 at ss and ff with their presets and 5 at tt, the `cycles` bench about 8 a corner, the
`pfd`, `iqbuf_fmax`, `tspc16` and `iqdiv_fmax` benches about 3, 4, 3 and 2 a corner, and the `pump`
bench 2 a corner and about 12 for its two faults. The lock run at tt sets the wall time.

## Design point

The loop filter and the pump current follow from the oscillator, pump and filter as their benches
measure them at the slow corner, by `model/design_point.py` (`make design-point` runs the `vco`,
`pump` and `lpf` benches at ss and then the script). The figures below come from those three benches
at ss on the schematic and the design equations, not from the model, which is not built yet.
They were made before the pump's third attempt: its charge gain at ss is now 0.955 (runs F and G)
against the 0.945 below, so the code for r = 4 at ss moves by at most one step when the script is
run again.

| Design point (ss, band 8 holds 4.8 GHz) | Value |
|---|---|
| Kvco at 0.85 V, static / over 5 to 25 ns after a step | 147.0 MHz/V / 0.981 of static |
| Pump charge gain, worst of 30 to 600 ps and three codes | 0.945 |
| R, C1 | 6.13 kohm, 40.5 pF (5.33 kohm, 36.1 pF at tt) |
| C2, every load on vctrl (oscillator 0.37, pump 0.25, filter's shunt and switches 0.32 pF) | 0.94 pF, b = 43 |
| tau2 = R C1 | 0.248 us |
| Icp, Icp R | 632 uA, 3.87 V (code 25) |
| r, damping | 4.0, 1.0 |
| W_L (two-sided) | 10.1 MHz |
| -3 dB bandwidth, peaking | 3.48 MHz, 1.35 dB |
| with the pump's sampling | 3.71 MHz, 1.41 dB |

The pump reference is set by an xhigh_po resistor of the filter's own type, so Icp R moves only with
the supply. Calibration measures Kvco in the chosen band at 0.65 and 1.05 V and sets the code for
r = 4 at the ss time constant. At tt R C1 is 0.193 us, so r is about 3.1 there, and about 2.3 at ff.
The kit's xhigh_po resistor shows no temperature coefficient in ngspice, so tau2 follows the
resistor and capacitor corners alone.

## Blocks

| Block | File | Function |
|---|---|---|
| refbuf | `ip/refbuf.sp` | reference buffer, gated to the PFD in power-down, ungated copy for the logic |
| pfd | `ip/pfd.sp` | tri-state PFD of dynamic flip-flops with a resistor-set reset delay, reset by pd, phase-window flag held until the logic clears it (pwin_clr) |
| cp | `ip/cp.sp` | current-steering pump: 5-bit DAC (Icp = Iu (9 + code)) whose bits steer between the output and a dump, one shared low-overdrive cascode per polarity, switches at the output, two-stage dummy buffer, enable; its self-bias resistors carry the upper trim segments |
| bias | `ip/bias.sp` | pump reference from three filter resistors in series with their trim segments, so Icp R is fixed over the trim; buffered varactor bias vvar |
| lpf | `ip/lpf.sp` | C1 = 36 pF over R = 5.38 kohm (1 + 0.0239 rtrim), shunt 0.13 pF, hold switches to 0.65, 0.85 and 1.05 V |
| rccal | `ip/rccal.sp` | time-constant sensor: 12 R of the filter's make and trim charging 12 pF of its MIM to two thirds of the supply, so the trip comes 4.39 R C1 after start whatever the supply |
| vco | `ip/vco.sp` | NMOS cross-coupled LC oscillator on 5 V tank devices with an amplitude loop (PMOS comparing pair into the tail diode), AC-coupled varactors in one n-well a side, 4-bit MIM bank |
| iqdiv | `ip/iqdiv.sp` | CML divide-by-two for I and Q, bypass clock input, duty and quadrature trim |
| iqbuf | `ip/iqbuf.sp` | four CML-to-CMOS converters (differential pair into a cross-coupled latch with an interpolating output) and drivers, a fifth for the divider with a dummy on Q |
| tspc16 | `ip/tspc16.sp` | four TSPC divide-by-two stages behind a restoring input inverter, with an input gate that also resets them, readable states |
| vref | `ip/vref.sp` | bandgap on the vertical PNP with a supply-independent voltage (1.146 V) and current (37.7 uA) for vvar and the oscillator's amplitude loop; built and benched, not wired in yet |
| coil | `ip/models/coil.sp` | coil pi model, 1.5 nH differential, Q = 10 at 4.8 GHz (outside the drawn block) |
| control logic | `rtl/*.sv` | sequencer and modes, time-constant trim, band search with the Kvco count and pump code, lock and loss-of-lock detection with a watchdog on fb_clk, SPI registers, I/Q trim search; top module `clavenn_ctrl` |
| model | `model/*.sv` | real-number blocks around the real logic, moving from edge to edge, with the filter solved in closed form between edges |

`ip/clavenn.sp` wires the analog leaves and carries the wire loads between them; the control logic
drives its digital inputs. The ports of each block are in the first line of its file.

## Start-up and modes

The logic runs on the reference divided by two (73.5 to 76.5 MHz). After reset, with pd and
bypass low:

1. The bias and bandgap are released first. The oscillator, dividers and converters are enabled
   when `vref_ok` rises, with the filter held at 0.85 V and the pump off.
2. 40 logic cycles later the first band count starts. Band search is a binary search over the
   four band bits, each count 128 reference cycles of the gated divider, read as
   16 x (fb_clk rises) + state - 15 in I-phase cycles against 2048. It ends on the nearer of the
   two bands that bracket the target and counts it if it was not visited.
3. Beside band search the logic times `rccal` and sets `rtrim` by successive approximation, so
   that R C1 is 0.25 us.
4. In the chosen band the filter is held at 0.65 V and at 1.05 V for 256 reference cycles each.
   The count difference D gives the pump code, round(KCODE / D) - 9, which is written while the
   filter is still held. If the band's count is farther from the target than half the window
   reaches with that D, in either direction, `cal_fail` is set and the sequence stops.
5. The hold is released and the pump enabled. `lock` rises after 32 logic cycles (64 reference
   cycles) with the phase window clean, and the I/Q trim then runs once.

Loss of lock is 4 dirty windows in any 16; it sets the sticky `lol` flag and, when enabled,
restarts band search. A watchdog clocked by fb_clk drops `lock` and sets `lol` when the reference
stops. In the model at 150 MHz the sequence takes about 740 logic cycles (9.9 us) from
`vco_en` to lock.

| Mode | Pins | Behaviour |
|---|---|---|
| Run | pd = 0, bypass = 0 | the start-up sequence, then lock monitoring |
| Power-down | pd = 1 | sequencer and lock detector reset, analog blocks off, hold released; registers kept and reachable over SPI |
| Reference bypass | bypass = 1 | oscillator and pump off; the logic divides the reference by two in a flip-flop and that 50 % clock drives the CML divider, so the four phases run at fref/4 |

Leaving power-down or bypass starts the sequence again from step 1.

## Registers

The SPI port is a mode-0 target sampled on the logic clock (sclk at most a quarter of it), with
24-bit frames: a read bit, a 7-bit address and 16 data bits. `rtl/registers.md` gives every field.

| Address | Name | Contents |
|---|---|---|
| 0x00 | CONTROL | restart on loss of lock, I/Q trim enable, forces of band, pump code, rtrim and trim codes, recalibrate |
| 0x01 to 0x04 | BAND, ICP, RTRIM, TRIM | values used when forced |
| 0x05 | WAITS | wait after a band or hold change (12), wait after the oscillator's enable (40) |
| 0x06 | KCODE | pump code constant, 1319 |
| 0x07 | RC_TARGET | largest accepted rccal count, 85 |
| 0x08 | IQ_WAIT | sensor settling wait, 48 |
| 0x10 | STATUS | lock, cal_fail, lol (write 1 to clear), trims done, sequencer state |
| 0x11 to 0x16 | BAND_OUT, TRIM_OUT, KVCO_D, COUNT_LOW, COUNT_HIGH, RC_COUNT | results of the last calibration |
| 0x20 to 0x2F | BAND_COUNT n | count of each band visited in the last search |

## Using it

The project needs ngspice, Icarus Verilog and Verilator, the SKY130 kit under `$PDK_ROOT` and the
sign-off command `signoff`,
which runs every bench at the typical, slow and fast corners and judges each figure against the
specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every miss is on the list in `signoff/pending`.

On a fresh machine, the typical lock run (the main job):

    make lock

It prints the three lock_typical rows. It exits non-zero while the model's row on the same bench
(model_agreement) has no figure, since the model's comparison with the transistors is not built
yet.

and the tests, with the whole sign-off run (this is what `.ci/run` calls):

    make test

Other targets: `make vco` (tuning bench at tt), `make logic` (the logic's self-checking bench
around the model, and its reset test), `make cycles` (ten reference cycles started in lock), `make behavioural` (the loop with behavioural oscillator and dividers), `make design-point`
(the oscillator, pump and filter benches at ss, then the design point from their figures),
`make crossings` (each block's shortest bench at the crossings, into `doc/crossings.md`) and
`make plots` (tuning curves and lock transient in `doc/plots/`).

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is
not built yet, each with its reason. The design review and the cases found since are kept in
`doc/design_review.rst`, and each design failure met on the way has a note in `doc/notes/`.
