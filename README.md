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

The control logic calibrates the loop at start-up. It trims the filter's time constant against a
replica of R and C1, searches the oscillator band by counting the gated divider, measures the
tuning curve's slope in the chosen band where the loop will lock, and sets the pump code from it.
Its self-checking bench closes the loop around a real-number model of the analog blocks. The model
is fitted in CI to block decks run at each corner, locks from cold start with the real logic, and
is compared with the whole transistor loop on its response to a reference phase step. A noise
budget from simulated sensitivities and device noise estimates the jitter, and a transistor bench
measures the reference spur.

```
                 +-----+ up/upb +----+       +-----+ vctrl +----------------+   +-------+   +-------+ clk_i_p/n
 ref_clk -[refbuf]-> pfd |------->| cp |------>| lpf |------>| vco + coil (pi)|-->| iqdiv |-->| iqbuf |-> clk_q_p/n
             |   |     |------->|    |       +-----+       +----------------+   +-------+   +-------+
             |   +-----+ dn/dnb +----+ icp[4:0]  ^ hold[1:0]   ^ band[3:0]         ^ trim      | div_clk
             |    ^   ^ pd       ^ ibias          |             | vvar              | bypass    v
             |    |   +----------|----------------|-------------|-------------------|------[tspc16 /16]
             |    fb_clk  [bias + vref]-----------|-------------+ vvar, iosc        |      gate, state[3:0]
             +--> ref_logic (control logic, rtl/: sequencer, rccal timing and rtrim, band search, pump code, lock, SPI)
                        ^ rc_trip, vref_ok | rc_start, rtrim[4:0] to rccal, lpf, bias and cp
                     [rccal: replica R C1]
```

## Results

Every figure names its run. "Schematic" means the transistor netlists in `ip/` with junction areas
and estimated wire loads (`cw_*`); no block is drawn yet, so nothing here is from an extracted
layout. "Model" means the real-number model around the real logic, fitted by the `model` bench to
its own block decks at that corner. Run R is the sign-off run (`.ci/run` with an empty HOME) of a
clean clone at commit 1259522. It ended SIGNOFF OPEN with 68 of 81 rows met, and the faults were
caught 4 of 4. The open rows are the I/Q and flow rows, the bandwidth at ff, the pump's charge gain
at ff and three rows of the `held` bench, all on the pending list. Later commits change
documents, comments, the text of one row's description and the `vref` deck's layout (one load
subcircuit for both copies, every `vref` figure unchanged). "open" marks a figure that misses its
row and stands on the pending list. The `held` bench runs at ss and ff only, where the temperature
range's ends bind.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Lowest frequency in the window (range_low) | at most 4.70 GHz | 4.517 | 4.485 | 4.553 | `vco`, R, schematic |
| Highest frequency in the window (range_high) | at least 4.90 GHz | 5.078 | 5.102 | 5.027 | `vco`, R, schematic |
| Smallest band overlap (band_overlap) | at least 10 MHz | 85 | 51.39 | 80.8 | `vco`, R, schematic |
| Largest band step near 4.8 GHz (vco_band_step) | at most 45 MHz | 32.36 | 39.26 | 27.16 | `vco`, R, schematic |
| Kvco at 0.85 V, band nearest 4.8 GHz (vco_kvco) | 100 to 200 MHz/V | 158.1 | 118 | 157.2 | `vco`, R, schematic |
| Step Kvco over static (vco_kvco_step) | at least 0.95 | 0.9788 | 0.9776 | 0.9763 | `vco`, R, schematic |
| Single-ended tank swing (vco_swing) | at least 0.5 V | 0.7034 | 0.5582 | 0.7658 | `vco`, R, schematic |
| Worst excess over a device rating (vco_overstress) | at most 0 V | -0.1094 | -0.2061 | -0.0139 | `vco`, R, schematic |
| Start-up swing from power-up, bands 0, 8, 15, worst of -40 and 125 C (vco_start_swing) | at least 0.5 V | 0.6866 | 0.597 | 0.735 | `vco_start`, R, schematic |
| Start-up time from en, same runs (vco_start_time) | at most 320 ns | 16.14 | 22.97 | 11.35 | `vco_start`, R, schematic |
| tau2 after trim against 0.25 us (rccal_tau2) | at most 5 % | 1.061 | 0.2454 | 0.01169 | `rccal`, R, schematic |
| One sensor count over the trip time (rccal_lsb) | at most 2 % | 1.191 | 1.209 | 1.204 | `rccal`, R, schematic |
| Pump charge gain, worst of 30 to 600 ps (pump_charge_gain) | at least 0.95 | 0.9564 | 0.9515 | 0.9498 open | `pump`, R, schematic |
| Pump static offset, worst of codes 12, 17, 22 and 28 (pump_offset) | at most 10 ps | 8.209 | 9.701 | 6.983 | `pump_offset`, R, schematic |
| Pump code write settled to 2 % (pump_code_settle) | at most 300 ns | 58.31 | 90.8 | 61.58 | `pump`, R, schematic |
| Pump dummy node error (pump_dummy_error) | at most 1 mV | 9.2e-03 | 9.0e-03 | 8.4e-03 | `pump_dummy`, R, schematic |
| PFD reset pulse (pfd_reset) | 100 to 200 ps | 147 | 187.5 | 114.5 | `pfd`, R, schematic |
| Held window flag just outside the window (pfd_pwin_set) | at least 0.9 of the supply | 1 | 1 | 1 | `pfd`, R, schematic |
| Window flag just inside (pfd_pwin_clear) | at most 0.1 V | 1.4e-04 | 3.3e-04 | 3.6e-04 | `pfd`, R, schematic |
| Window flag after pwin_clr (pfd_pwin_cleared) | at most 0.1 V | 3.1e-05 | 4.1e-05 | 3.1e-05 | `pfd`, R, schematic |
| Reference edge into the PFD (refbuf_edge) | at most 60 ps | 28.83 | 35.75 | 24.98 | `refbuf`, R, schematic |
| Reference delay (refbuf_delay) | at most 250 ps | 108.9 | 141.4 | 87.63 | `refbuf`, R, schematic |
| Highest count frequency of the /16 (tspc16_fmax) | at least 2.7 GHz | 4.181 | 3.681 | 4.713 | `tspc16`, R, schematic |
| Divider count read as the logic reads it (tspc16_count) | exactly 0 | 0 | 0 | 0 | `tspc16`, R, schematic |
| Highest toggle frequency of the CML /2 (iqdiv_fmax) | at least 5.4 GHz | 8.9 | 7.4 | 9.2 | `iqdiv_fmax`, R, schematic |
| Highest clock of every converted output (iqbuf_fmax) | at least 5.4 GHz | 8 | 5.9 | 8.8 | `iqbuf_fmax`, R, schematic |
| Held filter level error (lpf_hold_level) | at most 10 mV | 1.556 | 1.154 | 2.146 | `lpf`, R, schematic |
| Held filter settling (lpf_hold_settle) | at most 200 ns | 84.48 | 121.3 | 57.31 | `lpf`, R, schematic |
| Held level error with both clocks running (calibration_hold_level) | at most 10 mV | 1.556 | 1.155 | 2.146 | `hold`, R, schematic |
| Bypass phase spacing error, reference at 45 and 55 % (byp_phase) | at most 2 deg | 0.04 | 0.05 | 0.024 | `bypass`, R, schematic |
| Bypass output over reference period (byp_ratio) | 3.999 to 4.001 | 4 | 4 | 4 | `bypass`, R, schematic |
| Bypass duty error (byp_duty) | at most 1.5 % | 0.024 | 0.041 | 7.0e-03 | `bypass`, R, schematic |
| Reference move for 90 mV of supply (vref_supply_v) | at most 3 mV | 0.141 | 0.0357 | 0.119 | `vref`, R, schematic |
| Reference start-up from pd (vref_startup) | at most 1000 ns | 340.3 | 486.3 | 259.8 | `vref`, R, schematic |
| Reference ready flag after pd falls (vref_ok_time) | at most 1000 ns | 516.6 | 732.6 | 347.3 | `vref`, R, schematic |
| Reference voltage error when the flag rises (vref_ok_vout) | at most 2 % | 4.7e-03 | 6.0e-03 | 0.01709 | `vref`, R, schematic |
| Reference current error when the flag rises (vref_ok_iout) | at most 2 % | 6.9e-03 | 2.9e-03 | 3.3e-03 | `vref`, R, schematic |
| Ready flag in power-down (vref_ok_pd) | at most 0.1 V | 6.2e-07 | 1.9e-05 | 6.7e-08 | `vref`, R, schematic |
| Reference started with its core at rest, PNPs off (vref_low_start) | at most 1000 ns | 249.3 | 401.8 | 176.1 | `vref`, R, schematic |
| Lock voltage margin after temperature and supply drift (drift_margin) | at least 0.05 V | 0.2327 | 0.3712 | 0.3558 | `drift`, R, schematic |
| Analog current in power-down (pd_current) | at most 50 uA | 9.301 | 12.8 | 9.541 | `pdcur`, R, schematic |
| Settling run start error (lock_start) | at least 500 ps | 540.6 | 540.3 | 540.9 | `settle`, R, schematic |
| Settling run phase error, last ten cycles (lock_phase) | at most 30 ps | 11.02 | 13.12 | 10.27 | `settle`, R, schematic |
| Settling run period error (lock_period) | at most 5 ps | 0.4522 | 0.6072 | 0.3764 | `settle`, R, schematic |
| Oscillator cycles in each of ten reference cycles (lock_cycles_count) | exactly 32 | 32 | 32 | 32 | `cycles`, R, schematic |
| Sign of the pump's correction for a 40 ps lead (lock_cycles_correction) | +1 | 1 | 1 | 1 | `cycles`, R, schematic |
| Power in lock, outputs loaded (power) | at most 36 mW | 27.95 |  |  | `cycles`, R, schematic |
| Reference spur, PFD, pump and filter in lock with the fitted Kvco (ref_spur; stretch -45) | at most -40 dBc | -66.4 | -67.46 | -68.51 | `spur`, R, schematic |
| Model against transistors after the 540 ps reference step (model_agreement) | at most 20 % | 5.038 | 6.346 | 5.195 | `lock`, R, model and schematic |
| Start of calibration to lock, worst of 147, 150, 153 MHz (lock_time) | at most 15 us | 10.75 | 10.95 | 10.82 | `model`, R, model |
| Lowest -3 dB bandwidth over the bands, codes and lock levels calibration leaves (bandwidth_low) | at least 3 MHz | 4.186 | 3.136 | 4.773 | `model`, R, model |
| Highest -3 dB bandwidth, same (bandwidth_high) | at most 5 MHz | 4.602 | 3.64 | 5.276 open | `model`, R, model |
| Highest peaking, same (peaking) | at most 2 dB | 1.3 | 1.576 | 1.26 | `model`, R, model |
| Lowest bandwidth, calibrated and run at -40 C and at 125 C, the corner's supply and passives (bandwidth_low_temp_ends) | at least 3 MHz |  | 3.136 | 4.773 | `held`, R, model |
| Highest bandwidth, same (bandwidth_high_temp_ends) | at most 5 MHz |  | 3.89 | 6.807 open | `held`, R, model |
| Highest peaking, same (peaking_temp_ends) | at most 2 dB |  | 1.576 | 1.26 | `held`, R, model |
| Lowest bandwidth with the codes of a calibration at one end run at the other (bandwidth_low_held) | at least 3 MHz |  | 2.621 open | 4.147 | `held`, R, model |
| Highest bandwidth, same (bandwidth_high_held) | at most 5 MHz |  | 4.519 | 8.953 open | `held`, R, model |
| Highest peaking, same (peaking_held) | at most 2 dB |  | 1.778 | 1.434 | `held`, R, model |
| Integrated jitter, 10 kHz to 75 MHz (jitter; stretch 1.1) | at most 1.5 ps rms | 0.4138 | 0.4797 | 0.3262 | `model`, R, estimate from simulated sensitivities and device noise |
| Whole loop, start error (lock_typical_start) | at least 500 ps | 540 |  |  | `lock`, R, schematic |
| Whole loop, phase error over the last ten cycles (lock_typical_phase) | at most 30 ps | 17.23 |  |  | `lock`, R, schematic |
| Whole loop, period error (lock_typical_period) | at most 5 ps | 0.864 |  |  | `lock`, R, schematic |
| Logic bench failed checks (logic_bench) | 0 | 0 |  |  | `logic`, R, model |
| Calibration that can't succeed ends flagged (logic_calibration_fault) | 1 | 1 |  |  | `logic`, R, model |
| Unknown outputs after reset, Icarus (logic_reset) | 0 | 0 |  |  | `logic`, R, model |

The whole transistor loop at tt (band 7, pump code 16, preset vctrl 0.826 V) pulls in from 540 ps
and reads 17.2 ps over its last ten cycles at 580 ns (run R). The model, fitted by the same bench
at the corner and started from the same preset, follows the transistors' feedback phase within
5.0 % of the step over the whole run at tt, and within 6.3 and 5.2 % over 15 reference cycles of
the transistor loop at ss and ff (run R). `doc/plots/lock_transient.png` is still the 620 ns run of
df1eadb (run H), drawn by `scripts/plot_lock.py --replot`. The logic bench runs 5,324 checks over
the three corners' case files (run R), among them references of 147, 150 and
153 MHz, band-edge targets, targets out of reach both ways, every order of run, power-down and
bypass, loss of lock and restart, a stopped reference, register access, the pump code against the
model's curve with the band forced to lock at 0.62 to 0.95 V, and a loop that never settles; the
logic fault (the band search ending on the other of the two bracketing bands) fails it. The model
fault (the filter resistor's units drawn too short) fails bandwidth_low through the model bench's
fit.

The jitter is an estimate from simulated sensitivities and device noise, not a noise simulation.
The oscillator's impulse sensitivity comes from 24 charge kicks in one transient, its device noise
from `.noise` at eight bias points of the cycle, and the pump's, filter's, bandgap's and vvar's
noise from `.noise` in lock, all folded through the fitted loop (`model/noise.py`). The pump's
flicker noise dominates in band (0.35 ps of the 0.41 ps at tt, run R) and the bandgap's reaches
the oscillator through vvar. The amplitude loop's own noise is not counted; its open-loop bound
is printed beside the total (0.77 to 1.01 ps, run R). `doc/plots/phase_noise.png` is drawn by
`scripts/plot_phase_noise.py`, which runs the `model` bench at tt.

The spur bench holds the transistor refbuf, PFD, pump, bias and filter at the feedback phase of
zero net charge, with the corner's band, pump code and trim, and reads the fundamental of vctrl's
ripple at fref. Most of that ripple is the up and down currents' time skew inside the reset
pulse, not their mismatch (note on the ripple in lock).

The tuning curves at tt are in `doc/plots/tuning_curves.png`, drawn by the functions of
`scripts/plot_tuning.py` from the `vco` log of run L at tt, before the resistor change (the script
run alone starts the bench itself). Run N's 48 sweep points at tt differ from them by at most
2.4 MHz.

In the ten-cycle run at tt the loop draws 27.95 mW in lock with its outputs loaded (run R). In
power-down the analog blocks draw 9.3, 12.8 and 9.5 uA at tt, ss and ff, most of it the logic's
reference copy toggling at 153 MHz (run R). Leakage at ff and 125 C raises it to 110 uA (the
`pdcur` bench at ff, 1.71 V and 125 C, `make crossings` at 520f5da).

Run R took 60.8 minutes on 8 cores and 293.4 minutes of CPU (289.8 user, 3.6 system), pytest
included, against the 210 that this release allows. The benches that print their own CPU time
took, in CPU minutes: `lock` 30.9 at tt (the whole transistor run 24.9) and 11.7 and 13.0 at ss and
ff, `held` 13.5 and 14.2 at ss and ff, `model` 7.9 to 9.0 a corner, `settle` 4.2 to 4.5, `cycles`
3.9 to 4.9, `spur` 3.7 to 3.9 and `drift` 2.8 to 3.5. The four faults took 18.9 minutes of wall
time together (the model fault reruns the `model` bench at three corners). The other benches do not
print their CPU time and are not itemized here.

## Design point

The loop filter and the pump current follow from the oscillator, pump and filter as their benches
measure them at the slow corner, by `model/design_point.py` (`make design-point` runs the `vco`,
`pump` and `lpf` benches at ss and then the script). The left table is that target at commit
6ad25a5, on the schematic and the design equations. The `model` bench then fits the model to its
own block decks at every corner and folds the fitted loop at the band, code and lock level that
calibration leaves for every reference from 147 to 153 MHz in 0.5 MHz steps (`model` bench in
run R, model). The fitted loop takes the pump's gain within 30 ps of zero net charge, which the
design point does not yet (see the pending list), so its bandwidths sit above the target.

| Design point (ss, band that holds 4.8 GHz) | Value |
|---|---|
| Kvco at 0.85 V, static / over 5 to 25 ns after a step | 118.0 MHz/V / 0.978 of static |
| Pump small-signal gain, worst of codes 12, 17, 22 and 28, as the design point takes it (slope of delivered charge between 30 and 100 ps; the slope within 30 ps of zero net charge reads 1.218 at ss, see the pending list) | 1.166 |
| tau2 = R C1, trimmed | 0.25 us |
| C1, C2 with every load on vctrl | 40.31 pF, 0.923 pF |
| Icp, Icp R | 628 uA, 3.89 V (code 24) |
| KCODE, RC_TARGET of the design point | 1321, 84 logic cycles |
| r, damping | 4.0, 1.0 |
| -3 dB bandwidth, peaking | 3.45 MHz, 1.34 dB |
| with the pump's sampling | 3.68 MHz, 1.41 dB |

| Fitted loop (`model` bench, model) | tt | ss | ff |
|---|---|---|---|
| R at trim code 0, trimmed (kohm) | 5.38, 7.04 | 6.19, 6.19 | 4.57, 7.88 |
| C1 (pF) | 35.89 | 40.31 | 31.75 |
| C2 with the filter's, oscillator's and idle pump's loads (pF) | 0.94 | 0.88 | 1.03 |
| Lowest and highest -3 dB bandwidth over 147 to 153 MHz (MHz) | 4.19, 4.60 | 3.14, 3.64 | 4.77, 5.28 |
| Highest peaking (dB) | 1.30 | 1.58 | 1.26 |

The pump code is taken from the tuning curve's slope where the loop will lock (the parabola
through the counts at 0.65, 0.85 and 1.05 V), because the curve bends, and the other way at ss and
ff. With the slope from 0.65 to 1.05 V, the earlier calibration replayed on the same fitted curves
gave 2.81 to 4.46 MHz at ss (`model` bench at 7e48842, model), under the 3 MHz of bandwidth_low.

The pump reference is set by three resistors of the filter's make, trimmed by the same code, so
Icp R moves only with the supply. The kit's xhigh_po resistor shows no temperature coefficient in
ngspice, so R C1 spreads from 0.58 of its ss value at ff to 1.0 at ss. The logic times `rccal` and
sets `rtrim` so that R C1 is 0.25 us at every corner (rccal_tau2 above, and 0.37 to 0.68 % at the
four crossings at d72eb13), and calibration sets the pump code for r = 4 from the Kvco it measures.
The logic's register resets RC_TARGET to 85, one more than the design point, because its count
ends on the synchronised trip.

## Blocks

| Block | File | Function |
|---|---|---|
| refbuf | `ip/refbuf.sp` | reference buffer, gated to the PFD in power-down, small ungated copy for the logic's clock, which runs in power-down |
| pfd | `ip/pfd.sp` | tri-state PFD of dynamic flip-flops with a resistor-set reset delay, reset by pd, phase-window flag held until the logic clears it (pwin_clr) |
| cp | `ip/cp.sp` | current-steering pump: 5-bit DAC (Icp = Iu (9 + code)) whose bits steer between the output and a dump, one shared low-overdrive cascode per polarity, switches at the output, two-stage dummy buffer, enable; its self-bias resistors carry the upper trim segments |
| bias | `ip/bias.sp` | pump reference from three filter resistors in series with their trim segments, so Icp R is fixed over the trim; the bandgap (`vref`) inside, whose sloped voltage sets the buffered varactor bias vvar and whose current (iosc) sets the oscillator's amplitude loop; vref_ok |
| lpf | `ip/lpf.sp` | C1 = 36 pF over R = 5.38 kohm (1 + 0.0239 rtrim), shunt 0.13 pF, hold switches to 0.65, 0.85 and 1.05 V from a ladder that opens at both ends while released |
| rccal | `ip/rccal.sp` | time-constant sensor: 12 R of the filter's make and trim charging 12 pF of its MIM to two thirds of the supply, so the trip comes 4.39 R C1 after start whatever the supply |
| vco | `ip/vco.sp` | NMOS cross-coupled LC oscillator on 5 V tank devices with an amplitude loop (PMOS comparing pair into the tail diode) referenced to the bandgap's current on iref, AC-coupled varactors in one n-well a side, 4-bit MIM bank whose mid-supply divider opens while en is low |
| iqdiv | `ip/iqdiv.sp` | CML divide-by-two for I and Q, bypass clock input, duty and quadrature trim |
| iqbuf | `ip/iqbuf.sp` | four CML-to-CMOS converters (differential pair into a cross-coupled latch with an interpolating output) and drivers, a fifth for the divider with a dummy on Q |
| tspc16 | `ip/tspc16.sp` | four TSPC divide-by-two stages behind a restoring input inverter, with an input gate that also resets them, readable states |
| vref | `ip/vref.sp` | bandgap on the vertical PNP: a current (37.7 uA at tt) and a voltage (1.143 V at 27 C) that do not follow the supply, the voltage falling with temperature by a PNP's Vbe slope, a start-up released only once the core's PNPs conduct, and a ready flag from a timer started by the core's current |
| coil | `ip/models/coil.sp` | coil pi model, 1.5 nH differential, Q = 10 at 4.8 GHz (outside the drawn block) |
| control logic | `rtl/*.sv` | sequencer and modes, time-constant trim, band search with the Kvco count and pump code, lock and loss-of-lock detection with a watchdog on fb_clk, SPI registers, I/Q trim search; top module `clavenn_ctrl` |
| model | `model/*.sv` | real-number blocks around the real logic, moving from edge to edge, with the filter solved in closed form between edges |

`ip/clavenn.sp` wires the analog leaves and carries the wire loads between them; the control logic
drives its digital inputs. The ports of each block are in the first line of its file.

The filter's R, its replica in `rccal` and the pump reference's set resistor are the kit's
xhigh_po, so that the trim holds Icp R and R C1 together. Every other resistor is high_po. Its
model is linear with a temperature coefficient, while xhigh_po's body is a voltage-dependent
expression that cost about 30 % of the whole top level's transient (the notes on each block's
resistor type). The bandgap's current and the oscillator's swing-set resistor are both high_po, so
the swing holds over the resistor corner and temperature.

## Start-up and modes

The logic runs on the reference divided by two (73.5 to 76.5 MHz). After reset, with pd and
bypass low:

1. The bias and bandgap are released first. The oscillator, dividers and converters are enabled
   when `vref_ok` rises, with the filter held at 0.85 V and the pump off.
2. 40 logic cycles later the first band count starts. Band search is a binary search over the
   four band bits, each count 128 reference cycles of the gated divider, read as
   16 x (fb_clk rises) + state - 15 in I-phase cycles against 2048. Of the two bands that bracket
   the target it ends on the one above, unless the one below is under a third of its distance,
   and counts it if it was not visited. The tuning curve flattens above about 1 V at ss and
   125 C, and a band that locks there settles too slowly, so the lock level is kept below it.
3. Beside band search the logic times `rccal` and sets `rtrim` by successive approximation, so
   that R C1 is 0.25 us.
4. In the chosen band the filter is held at 0.65 V and at 1.05 V for 256 reference cycles each.
   The tuning curve bends, and the other way at ss and ff, so the logic takes the gain where the
   loop will lock. It fits the parabola through the counts at 0.65 V, 0.85 V (the band search's
   count, doubled) and 1.05 V and takes its slope where it reaches the target,
   D_lock = sqrt(D^2 + 8 C E), in the units of the count difference D. The pump code,
   round(KCODE / D_lock) - 9, is written while the filter is still held. `cal_fail` is set and the
   sequence stops when the counts do not rise over both halves, when the band lies beyond what half
   the window reaches (judged by the parabola towards the end where the curve flattens and by the
   straight line towards the other), when the parabola never reaches the target, or when D_lock
   falls outside D/4 to 4D.
5. The hold is released and the pump enabled. `lock` rises after 32 logic cycles (64 reference
   cycles) with the phase window clean, and the I/Q trim then runs once. If lock has not risen
   1023 logic cycles (13.4 to 13.9 us) after the loop closed, `cal_fail` is set, the pump is
   turned off and the filter is held at 0.85 V. Writing RECALIBRATE starts the sequence again.

Loss of lock is 4 dirty windows in any 16; it sets the sticky `lol` flag and, when enabled,
restarts band search. A watchdog clocked by fb_clk drops `lock` and sets `lol` when the reference
stops. In the model fitted at each corner, lock comes 10.3 to 11.0 us after the sequencer leaves
its bias state at 147, 150 and 153 MHz, and the edge error at the detector stays within 30 ps from
about the same time (`model` bench in run R, model). The `vco_start` bench runs step 1 from zero
supplies: a 1 us ramp, the bandgap raising `vref_ok`, and the sequencer's synchroniser and state
flops raising en two to three logic cycles later.

| Mode | Pins | Behaviour |
|---|---|---|
| Run | pd = 0, bypass = 0 | the start-up sequence, then lock monitoring |
| Power-down | pd = 1 | sequencer and lock detector reset, analog blocks off, hold released; registers kept and reachable over SPI; 9.3 to 12.8 uA of analog current (pd_current) at tt, ss and ff, and 110 uA at ff and 125 C (leakage) |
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
| 0x06 | KCODE | pump code constant, 1321; code = round(KCODE / D_lock) - 9 |
| 0x07 | RC_TARGET | largest accepted rccal count, 85 |
| 0x08 | IQ_WAIT | sensor settling wait, 48 |
| 0x10 | STATUS | lock, cal_fail, lol (write 1 to clear), trims done, sequencer state |
| 0x11 to 0x17 | BAND_OUT, TRIM_OUT, KVCO_D, COUNT_LOW, COUNT_HIGH, RC_COUNT, D_LOCK | results of the last calibration (D_LOCK in quarter counts) |
| 0x20 to 0x2F | BAND_COUNT n | count of each band visited in the last search |

## Using it

The project needs ngspice, Icarus Verilog and Verilator, the SKY130 kit under `$PDK_ROOT` and the
sign-off command `signoff`,
which runs every bench at the typical, slow and fast corners and judges each figure against the
specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every miss is on the list in `signoff/pending`.

On a fresh machine, the typical lock run (the main job):

    make lock

It fits the model to the corner's block decks, runs the whole transistor loop to settling and
prints the three lock_typical rows and model_agreement (`step_err_pct`): the model, started from
the same preset, against the transistor loop after the 540 ps reference step. At ss and ff the same
bench runs the transistor loop for 15 reference cycles for that comparison.

and the tests, with the whole sign-off run (this is what `.ci/run` calls):

    make test

Other targets: `make vco` (tuning bench at tt), `make logic` (the logic's self-checking bench
around the model, and its reset test), `make cycles` (ten reference cycles started in lock), `make behavioural` (the loop with behavioural oscillator and dividers), `make design-point`
(the oscillator, pump and filter benches at ss, then the design point from their figures),
`make crossings` (each block's shortest bench at the crossings, into `doc/crossings.md`),
`make crossings-model` (the `model` bench at the crossings, into `doc/crossings-model.md`) and
`make plots` (tuning curves, lock transient and phase noise by source in `doc/plots/`).

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is
not built yet, each with its reason. The design review and the cases found since are kept in
`doc/design_review.rst`, and each design failure met on the way has a note in `doc/notes/`.
