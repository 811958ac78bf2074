# Noise budget

ngspice has no periodic noise analysis and its devices are silent in a transient, so the budget in
`model/noise.py` is an estimate from simulated sensitivities and device noise. `budget(loop, band,
vctrl, code, rtrim, workdir, reset_s)` runs its own decks at the corner and folds every source
through the fitted loop (`phase_loop.Loop`) from 10 kHz to 75 MHz. L(f) is quoted at the oscillator
(4.8 GHz); the 2.4 GHz outputs read 6.02 dB lower with the same jitter in seconds.

## Oscillator

- Impulse sensitivity: one transient of the oscillator with its coil, bias block and the CML
  divider as its load, at the band and vctrl given, 2 ps steps. After 14 ns for the amplitude loop
  to settle, 24 kicks of 20 fC (about 2 % of the tank's charge swing) go into tank_p, one every
  6 1/24 cycles, so they walk once across the cycle. The phase shift of each kick is the step in a
  joint fit of the crossings from 2 cycles after it up to the next kick and those before it. The
  shifts per charge are fitted with a Fourier series to order 5. At tt the ISF's rms moved by
  0.35 % with 1 ps steps, at twice the CPU. tank_n's ISF is tank_p's half a
  cycle on, by symmetry.
- Device noise: `.noise` at 8 bias points across one cycle before the first kick, with the tank
  nodes held at their voltages there and the short-circuit currents into tank_p, tank_n and their
  difference read per device. The three give each device's correlation between the two sides.
  vvar and the tail's gate are held at their means over the cycle.
- Conversion: each device's current amplitudes are multiplied by the ISF at each bias point and
  summed over the sides. Their mean over the cycle, at the offset frequency, carries noise near DC
  (flicker included) into the phase; the rest of the product, at the carrier, carries the noise
  near the carrier and its harmonics. For a stationary source this is Hajimiri and Lee's
  L = Gamma_rms^2 i^2 / (2 q_max^2 dw^2). The coil's loss, a voltage in series with its inductance,
  is counted only near the carrier, because at low offsets it moves only the tank's common level.
- In the loop the oscillator is high-passed by |1/(1 + G)|^2.

Holding the tail's gate leaves out the amplitude loop's own noise, since the closed amplitude loop
holds the tail current. The budget also prints a bound for it (`amplitude_loop_open_bound_ps`):
the same runs with the detector's output held instead, where the amplitude loop's and the bias
block's noise reach the tail as if the loop were open. It is not in the total.

## Pump, filter and references

One deck in lock: the pump at the code with both switches on, its bias block and the released
filter, vctrl held at the lock level. `.noise` gives the short-circuit current into vctrl and the
noise on vvar (loaded by an estimated 2 pF for the varactors' gate side) per device.

- The pump and its reference reach vctrl only while both switches conduct, the reset pulse
  reset_s of every reference cycle: white noise is scaled by the duty and flicker by its square.
- The filter is not gated. The kit's xhigh_po body is silent in `.noise`, so its thermal noise is
  added by hand (the note on the silent xhigh_po resistor).
- A current into vctrl reaches the output through |Z Kvco / (j f) / (1 + G)|^2, vvar through
  |Kvco / (j f) / (1 + G)|^2 (the varactors see vctrl less vvar). vvar's noise is split between the
  bandgap's devices and the rest (buffer and its filter).

## Dividers and converters

A transient of the CML divider, the converters and the /16 with their loads, driven by a 4.8 GHz
sine of the tank's swing through 50 ohm, gives the slower of the mean rising and falling slew of
each node that times an edge. `.noise` at the dividers' operating point (clock stopped) gives each
node's integrated noise, kT/C with its driver in triode; the edge takes twice that (a saturated
short-channel driver). sigma_t = sqrt(2 v^2) / slew, summed in power along each path:

- CML divider and the converters' input pair: common to the outputs and the feedback, high-passed
  like the oscillator, white at 2.4 GHz.
- Output converters (one output's converter and driver): added at the output, white at 2.4 GHz.
- Feedback (div_clk's converter and driver, the ripple /16, fb_clk's driver): compared with the
  reference, low-passed by |G/(1 + G)|^2, white at 150 MHz.

The operating point with the clock stopped failed dynamic gmin stepping at ff in all 28 runs
(94 s of CPU); source stepping (`gminsteps=0`) reaches the same point, with the same noise to five
digits, in 15 s.

## Not counted

The reference clock, the reference buffer and the PFD's edges; the amplitude loop's noise (bound
above); the pump reference's xhigh_po set resistor, whose noise moves the up and down currents
together and cancels at vctrl while both conduct.

## Results

The runs are `signoff sim signoff/clavenn.toml noise --corner CORNER` at commit b9981a0 (schematic,
with the wire loads), where the bench takes the band, pump code and lock vctrl from the oscillator
preset (`benches/preset.py`), rtrim and the pump, filter and oscillator figures from
`tests/cases/logic_CORNER.case`, and the reset pulse from the same case file. The figures are
estimates from simulated sensitivities and device noise.

| Jitter, 10 kHz to 75 MHz (ps rms) | tt | ss | ff |
|---|---|---|---|
| Operating point (band, code, rtrim, vctrl) | 7, 16, 13, 0.805 V | 7, 26, 0, 0.707 V | 6, 15, 31, 0.742 V |
| Loop bandwidth, peaking | 3.61 MHz, 1.44 dB | 3.69 MHz, 1.41 dB | 3.40 MHz, 1.55 dB |
| Oscillator | 0.051 | 0.053 | 0.053 |
| Pump (both switches for the reset pulse) | 0.395 | 0.426 | 0.351 |
| Filter | 0.044 | 0.034 | 0.041 |
| vvar buffer | 0.045 | 0.034 | 0.046 |
| Bandgap (through vvar) | 0.194 | 0.161 | 0.179 |
| CML divider and converter input pair | 0.036 | 0.067 | 0.024 |
| Output converters | 0.051 | 0.050 | 0.028 |
| Feedback divider | 0.073 | 0.098 | 0.047 |
| Total | 0.458 | 0.478 | 0.407 |
| Amplitude loop, open-loop bound (not in the total) | 0.89 | 0.71 | 1.17 |
| Free-running oscillator at 1 MHz | -117.0 dBc/Hz | -116.7 dBc/Hz | -116.8 dBc/Hz |
| CPU of the budget (of the bench, with the preset) | 77 s (156 s) | 78 s (143 s) | 90 s (154 s) |

The pump's flicker dominates in band (-106 to -107 dBc/Hz at 100 kHz to 1 MHz), then the bandgap's
flicker through vvar. The kick transient runs at 4.781, 4.791 and 4.796 GHz at the preset's vctrl,
up to 0.4 % below 4.8 GHz, because it starts and steps differently from the preset's curve deck;
the ISF and the bias points are taken there.
