# Loop gain with the codes held over temperature

Calibration writes the band, the pump code and rtrim once and holds them while the part warms or
cools. The filter's R does not move with temperature in the kit's models, so with the codes held
the loop gain follows Icp x Kvco (the pump's charge gain g is left out here). This note measures
both terms at ss and ff with a calibration at one end of -40 to 125 C and the codes held at the
other, and compares the product with a calibration made at the new temperature.

## Method

Each corner keeps its own supply and passives (ss 1.71 V, high R and C; ff 1.89 V, low R and C),
and only `.temp` changes. The headers are those that `signoff sim signoff/clavenn.toml vco
--corner ss` writes, with the corner's files swapped for ff. Exploratory scripts, not kept:

- Every band's tuning curve from the oscillator deck of the model fit (one transient through all
  16 bands, points every 50 mV from 0.50 to 1.15 V), and vvar from the operating point of the
  bias block.
- Calibration replayed on those curves: the band search on the logic's short counts at the
  middle hold (17/36 of the supply), the three counts at 13/36, 17/36 and 21/36 of the supply,
  D_lock from them and code = round(1321 / D_lock) - 9.
- The pump's static currents, mean of held up and held down, from the pair DC deck of the pump
  bench at every code from 12 to 26, at rtrim 0 (ss) and 27, 28 and 30 (ff).

The lock level is where the band's curve reaches 32 fref, and Kvco is the curve's static slope
there. The band search nearly ties at some targets (at ss and 153 MHz band 4 wins over band 5 by
a third of a count), so the other bracketing band is also given.

These codes are lower by up to 4 at ff than those of the model's own calibration, whose hold
levels and curves come from other benches. The ratios below do not depend on the code's level.

## Results

Schematic, tree of 3d0bd10. Icp is at the held code and trim, at the lock level.

| Corner | fref (MHz) | Calibrated at | Band, code | vlock (V) | Kvco (MHz/V) | Icp (uA) | Held at | vlock (V) | Kvco (MHz/V) | Icp (uA) | Recalibrated there: code, Icp (uA) | Kvco drift | Icp drift | Ratio to recalibrated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 147 | -40 C | 10, 18 | 0.758 | 152 | 504 | 125 C | 0.759 | 170 | 515 | 15, 460 | 1.123 | 1.022 | 1.120 |
| ss | 147 | 125 C | 10, 15 | 0.759 | 170 | 460 | -40 C | 0.758 | 152 | 450 | 18, 504 | 0.891 | 0.977 | 0.892 |
| ss | 147 (other band) | -40 C | 11, 16 | 0.984 | 138 | 467 | 125 C | 1.076 | 33 | 475 | 31, 747 | 0.243 | 1.017 | 0.636 |
| ss | 147 (other band) | 125 C | 11, 31 | 1.076 | 33 | 747 | -40 C | 0.984 | 138 | 740 | 16, 467 | 4.115 | 0.990 | 1.584 |
| ss | 150 | -40 C | 7, 18 | 0.708 | 158 | 504 | 125 C | 0.720 | 189 | 515 | 13, 423 | 1.199 | 1.022 | 1.219 |
| ss | 150 | 125 C | 7, 13 | 0.720 | 189 | 423 | -40 C | 0.708 | 158 | 413 | 18, 504 | 0.834 | 0.977 | 0.819 |
| ss | 150 (other band) | -40 C | 8, 16 | 0.931 | 150 | 468 | 125 C | 0.971 | 85 | 477 | 31, 751 | 0.563 | 1.020 | 0.635 |
| ss | 150 (other band) | 125 C | 8, 31 | 0.971 | 85 | 751 | -40 C | 0.931 | 150 | 741 | 16, 468 | 1.776 | 0.986 | 1.584 |
| ss | 153 | -40 C | 4, 18 | 0.620 | 156 | 504 | 125 C | 0.658 | 213 | 515 | 11, 385 | 1.362 | 1.022 | 1.339 |
| ss | 153 | 125 C | 4, 11 | 0.658 | 213 | 385 | -40 C | 0.620 | 156 | 376 | 18, 504 | 0.734 | 0.976 | 0.745 |
| ss | 153 (other band) | -40 C | 5, 16 | 0.867 | 164 | 468 | 125 C | 0.888 | 128 | 478 | 25, 643 | 0.781 | 1.022 | 0.744 |
| ss | 153 (other band) | 125 C | 5, 25 | 0.888 | 128 | 643 | -40 C | 0.867 | 164 | 631 | 16, 468 | 1.281 | 0.982 | 1.349 |
| ff | 147 | -40 C | 11, 15 | 0.909 | 152 | 403 | 125 C | 0.849 | 176 | 430 | 12, 378 | 1.159 | 1.068 | 1.139 |
| ff | 147 | 125 C | 11, 12 | 0.849 | 176 | 378 | -40 C | 0.909 | 152 | 354 | 15, 403 | 0.863 | 0.936 | 0.877 |
| ff | 150 | -40 C | 7, 15 | 0.918 | 160 | 414 | 125 C | 0.860 | 182 | 442 | 12, 388 | 1.137 | 1.067 | 1.139 |
| ff | 150 | 125 C | 7, 12 | 0.860 | 182 | 388 | -40 C | 0.918 | 160 | 363 | 15, 414 | 0.880 | 0.937 | 0.877 |
| ff | 153 | -40 C | 3, 14 | 0.896 | 169 | 403 | 125 C | 0.845 | 192 | 431 | 11, 376 | 1.140 | 1.070 | 1.147 |
| ff | 153 | 125 C | 3, 11 | 0.845 | 192 | 376 | -40 C | 0.896 | 169 | 351 | 14, 403 | 0.877 | 0.934 | 0.871 |

The Kvco drift is Kvco at the held lock level over Kvco at calibration, in the same band. The Icp
drift is the pump's current at the held code over its current at calibration. Against the loop
as first calibrated, the held product moves by their product.

## Decomposition

Against a calibration made at the new temperature, the Icp drift drops out. The logic sets the
code from the oscillator's count alone, so a recalibration at the new temperature carries the same
pump current per code as the held one. What is left is the Kvco drift, times the rounding of the
code:

    held / recalibrated = Kvco drift x (Icp_A Kvco_A) / (Icp_B Kvco_B) x Icp drift

where the last two factors cancel to within the code's rounding and the error of the logic's
parabola against the local slope (0.92 to 1.09 in these tables). So:

- The Kvco term is the whole of the held ratio: 0.73 to 1.36 at ss in the bands the search
  picks, 0.24 to 4.1 in the bracketing band that locks near the flat top, and 0.86 to 1.16 at ff.
- The Icp term is small and of one sign: the pump's current at a fixed code rises by 2.2 % at ss
  and by 6.8 % at ff from -40 to 125 C. It moves the bandwidth of every calibration with
  temperature, held or not, but it cannot offset the held ratio, and the Kvco drift has both signs
  at ss.

## Cause of the Kvco drift

vvar falls from 1.230 to 0.947 V (ss) and from 1.234 to 0.968 V (ff) over -40 to 125 C. The
tank follows vctrl less vvar, so the lock level in a band moves by 0.09 V at most but the varactor's
C-V curve slides 0.27 to 0.28 V along vctrl under it. At ss and 125 C the curve is steep at the
bottom of the window and flat at the top (220 MHz/V at 0.50 V, 31 MHz/V at 1.10 V in band 7); at
-40 C it is nearly straight (129 to 161 MHz/V). Kvco in one band at one vctrl moves by a factor
of 0.19 to 1.70 at ss and 0.81 to 2.36 at ff over the window.

To separate that slide from the oscillator's own temperature dependence, the same curves were
read with vvar held flat (the bandgap's output resistor to ground without its PNP, vvar 1.119 to
1.126 V at ss and 1.123 to 1.140 V at ff over temperature). Kvco in band 7 at 125 C over -40 C:

| vctrl (V) | 0.50 | 0.60 | 0.70 | 0.80 | 0.85 | 0.90 | 1.00 | 1.10 |
|---|---|---|---|---|---|---|---|---|
| ss, vvar from the bandgap | 1.70 | 1.51 | 1.24 | 1.01 | 0.88 | 0.76 | 0.50 | 0.25 |
| ss, vvar flat | 1.16 | 1.23 | 1.22 | 1.17 | 1.14 | 1.09 | 1.01 | 0.87 |
| ff, vvar from the bandgap | 2.36 | 1.86 | 1.49 | 1.27 | 1.18 | 1.10 | 0.98 | 0.84 |
| ff, vvar flat | 0.92 | 0.99 | 1.04 | 1.05 | 1.04 | 1.04 | 1.03 | 1.03 |

With vvar flat the tank drifts by -40 to -53 MHz at a fixed vctrl, which the compensation must
then supply some other way. At ff what is left is within 8 %. At ss a drift of up to +23 % in the
middle of the window is the oscillator's own: its swing falls from 0.742 to 0.703 V (band 7, from
the fit deck's waveform) and the curve is steeper at 125 C, while at ff the swing holds (0.827 and
0.831 V).

## Final trial (not adopted)

The dominant term is the slide of the tuning varactor's C-V curve under vctrl, so the tuning
varactor's bias is made flat and the oscillator compensates its own drift with a second varactor
pair that vctrl does not touch:

- The bandgap's vout is a core unit through its resistor alone (the PNP under it is gone), flat
  over temperature at about 0.98 V, so vvar is 0.97 to 1.00 V from -40 to 125 C at ss and ff.
  The level puts the window on the side of the C-V step where the slow corner's curve changes
  least with temperature.
- A compensation pair of 96 fingers a side, its gates at a PNP's Vbe (0.85 V at -40 C, 0.56 V
  at 125 C) and its wells at a flat 0.40 to 0.45 V, both from a quarter of the loop reference.
  The pair loses capacitance as it warms, which holds the tank within -16 to +5 MHz of its cold
  frequency over the window (it fell by 40 to 53 MHz with vvar flat and no compensation).
- The fixed 5 V gates go from 64 to 52 fingers to make room for the pair.
- The pair's gate resistors are nearly four times the tuning pair's (about 9 kohm), with a
  nodeset on the pair's nodes. With equal ones the pair took 5 to 7 % off the swing and the
  start-up swing at ss and 125 C read 0.498 V (missed). With 25 kohm the start-up swing there read
  0.518 V and the `vco` rows at ss were met, but the operating point of the `vco` bench at ff
  failed on the varactors' cosh. The 9 kohm state has been run only in the `vco` bench at ff.

The pump's reference was not changed: its slope cancels in the ratio to a recalibration.

## Attempts

Each attempt was read as above (fit deck and calibration replay at ss and ff, -40 and 125 C).

| Attempt | Change | ss, held / recalibrated | ff, held / recalibrated | Lock level moves |
|---|---|---|---|---|
| Before | vvar from the bandgap's Vbe slope | 0.75 to 1.34 (bands the search picks), 0.64 to 1.58 (the other bracketing band, code at its clamp) | 0.87 to 1.15 | up to 0.09 V |
| 1, flat bias | vvar flat at 1.12 V, no compensation | Kvco ratio 0.83 to 1.23 over the window | Kvco ratio 0.92 to 1.05 | tank falls 40 to 53 MHz |
| 2, compensation pair | vvar flat at 0.97 V, the compensation pair, fixed gates unchanged | Kvco ratio 0.51 to 1.27 over the window | 0.96 to 1.04 (every band 3.7 % low) | within 0.07 V |
| Final | as 2, fixed gates 52 fingers | 0.84 to 1.18 (bands picked), 0.75 to 1.33 (other band) | 0.91 to 1.10 | within 0.06 V |

Attempt 1 is the experiment of the previous section. In attempt 2 every band fell by 3.7 %
(band 7 at 0.85 V and ss, 125 C: 4.645 GHz against 4.822 GHz), the capacitance the pair adds.

The target was the held product within about 12 % of a recalibration's at ss and ff. ff meets it
(0.91 to 1.10, the extremes from the code's rounding). ss does not: locks below about 0.75 V
still gain up to 33 % from -40 to 125 C, because with the bias flat the slow corner's curve is
itself steeper at 125 C (see the flat-bias table above), while the lock level no longer slides
onto the flat top. The swing there falls by 5 % hot, and by its design the amplitude loop runs
near its ceiling at the slow corners, with a low gain (at ss and 125 C the swing spreads from 0.56
to 0.71 V over the bands while the tank current moves by 17 %). A loop that held the swing is the
next step to weigh. It was not tried here.

Final state at ss and ff, with the same columns as the first table:

| Corner | fref (MHz) | Calibrated at | Band, code | vlock (V) | Kvco (MHz/V) | Icp (uA) | Held at | vlock (V) | Kvco (MHz/V) | Icp (uA) | Recalibrated there: code, Icp (uA) | Kvco drift | Icp drift | Ratio to recalibrated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 147 | -40 C | 10, 16 | 0.698 | 154 | 468 | 125 C | 0.717 | 186 | 479 | 13, 423 | 1.209 | 1.023 | 1.132 |
| ss | 147 | 125 C | 10, 13 | 0.717 | 186 | 423 | -40 C | 0.698 | 154 | 413 | 16, 468 | 0.827 | 0.977 | 0.883 |
| ss | 147 (other band) | -40 C | 11, 30 | 0.950 | 103 | 722 | 125 C | 0.942 | 98 | 733 | 29, 714 | 0.948 | 1.016 | 1.026 |
| ss | 147 (other band) | 125 C | 11, 29 | 0.942 | 98 | 714 | -40 C | 0.950 | 103 | 703 | 30, 722 | 1.055 | 0.985 | 0.974 |
| ss | 150 | -40 C | 7, 16 | 0.649 | 168 | 468 | 125 C | 0.682 | 203 | 478 | 12, 404 | 1.212 | 1.023 | 1.184 |
| ss | 150 | 125 C | 7, 12 | 0.682 | 203 | 404 | -40 C | 0.649 | 168 | 394 | 16, 468 | 0.825 | 0.976 | 0.843 |
| ss | 150 (other band) | -40 C | 8, 24 | 0.884 | 125 | 613 | 125 C | 0.891 | 126 | 624 | 23, 606 | 1.011 | 1.018 | 1.030 |
| ss | 150 (other band) | 125 C | 8, 23 | 0.891 | 126 | 606 | -40 C | 0.884 | 125 | 595 | 24, 613 | 0.990 | 0.982 | 0.971 |
| ss | 153 | -40 C | 5, 19 | 0.810 | 152 | 523 | 125 C | 0.829 | 158 | 534 | 18, 516 | 1.043 | 1.022 | 1.036 |
| ss | 153 | 125 C | 5, 18 | 0.829 | 158 | 516 | -40 C | 0.810 | 152 | 504 | 19, 523 | 0.959 | 0.978 | 0.965 |
| ss | 153 (other band) | -40 C | 4, 15 | 0.569 | 179 | 449 | 125 C | 0.623 | 222 | 460 | 9, 346 | 1.242 | 1.023 | 1.328 |
| ss | 153 (other band) | 125 C | 4, 9 | 0.623 | 222 | 346 | -40 C | 0.569 | 179 | 338 | 15, 449 | 0.805 | 0.976 | 0.752 |
| ff | 147 | -40 C | 9, 14 | 0.861 | 164 | 387 | 125 C | 0.842 | 175 | 413 | 13, 395 | 1.067 | 1.068 | 1.044 |
| ff | 147 | 125 C | 9, 13 | 0.842 | 175 | 395 | -40 C | 0.861 | 164 | 370 | 14, 387 | 0.938 | 0.936 | 0.957 |
| ff | 147 (other band) | -40 C | 10, 15 | 0.992 | 152 | 403 | 125 C | 0.966 | 157 | 430 | 14, 412 | 1.030 | 1.067 | 1.042 |
| ff | 147 (other band) | 125 C | 10, 14 | 0.966 | 157 | 412 | -40 C | 0.992 | 152 | 386 | 15, 403 | 0.971 | 0.937 | 0.959 |
| ff | 150 | -40 C | 5, 13 | 0.870 | 172 | 380 | 125 C | 0.853 | 182 | 406 | 12, 388 | 1.057 | 1.067 | 1.046 |
| ff | 150 | 125 C | 5, 12 | 0.853 | 182 | 388 | -40 C | 0.870 | 172 | 363 | 13, 380 | 0.946 | 0.937 | 0.955 |
| ff | 150 (other band) | -40 C | 6, 14 | 0.998 | 156 | 397 | 125 C | 0.972 | 161 | 423 | 14, 423 | 1.033 | 1.066 | 1.000 |
| ff | 150 (other band) | 125 C | 6, 14 | 0.972 | 161 | 423 | -40 C | 0.998 | 156 | 397 | 14, 397 | 0.968 | 0.938 | 1.000 |
| ff | 153 | -40 C | 1, 13 | 0.841 | 182 | 386 | 125 C | 0.828 | 193 | 413 | 11, 376 | 1.062 | 1.070 | 1.099 |
| ff | 153 | 125 C | 1, 11 | 0.828 | 193 | 376 | -40 C | 0.841 | 182 | 351 | 13, 386 | 0.942 | 0.934 | 0.910 |
| ff | 153 (other band) | -40 C | 2, 13 | 0.977 | 168 | 386 | 125 C | 0.958 | 173 | 412 | 13, 412 | 1.031 | 1.070 | 1.000 |
| ff | 153 (other band) | 125 C | 2, 13 | 0.958 | 173 | 412 | -40 C | 0.977 | 168 | 386 | 13, 386 | 0.970 | 0.935 | 1.000 |

## Rows of the blocks touched

`signoff sim signoff/clavenn.toml vco --corner tt|ss|ff` on the final state, schematic. The bench's
stress list must name the six new kit devices (xcomp_sink, xcomp_dio, xcomp_gsrc, xcomp_wsrc,
xcvar_p and xcvar_n) and save their nodes, or its post stops with "xdut.xcomp_sink has no stress
records". These figures come from a copy of the tree with that list extended.

| Row | Limit | tt before / after | ss before / after | ff before / after |
|---|---|---|---|---|
| range_low | at most 4.70 GHz | 4.517 / 4.497 | 4.485 / 4.490 | 4.553 / 4.497 |
| range_high | at least 4.90 GHz | 5.078 / 5.050 | 5.102 / 5.113 | 5.027 / 4.977 |
| band_overlap | at least 10 MHz | 85 / 80.7 | 51.4 / 55.5 | 80.8 / 95.9 |
| vco_band_step | at most 45 MHz | 32.4 / 34.4 | 39.3 / 39.6 | 27.2 / 27.2 |
| vco_kvco | 100 to 200 MHz/V | 158.1 / 153.8 | 118.0 / 124.9 | 157.2 / 169.1 |
| vco_kvco_step | at least 0.95 | 0.979 / 0.983 | 0.978 / 0.974 | 0.976 / 0.982 |
| vco_swing | at least 0.5 V | 0.703 / 0.658 | 0.558 / 0.530 | 0.766 / 0.743 |
| vco_overstress | at most 0 V | -0.109 / -0.108 | -0.206 / -0.207 | -0.014 / -0.011 |

The "before" figures are those of the README's results table (run O), and at ss also this
session's run on 3d0bd10, which read the same. The swing falls by 5 to 7 % with the added
varactor's loss, and at ss it keeps 30 mV of margin.

The other benches that hold the oscillator, the bandgap or the bias block, on the final state
(`signoff sim signoff/clavenn.toml BENCH --corner C`, schematic; "before" from the README's
results table):

| Row | Limit | Corner | Before | After |
|---|---|---|---|---|
| drift_margin | at least 0.05 V | ss | 0.371 | 0.283 |
| drift_margin | at least 0.05 V | ff | 0.356 | 0.330 |
| vco_start_swing | at least 0.5 V | ff | 0.737 | 0.622 (125 C) |
| vco_start_time | at most 320 ns | ff | 11.56 | 15.74 (125 C) |
| vref_supply_v | at most 3 mV | ss | 0.036 | 0.124 |
| vref_supply_i | at most 1 % | ss | | 0.037 |
| vref_startup | at most 1000 ns | ss | 475.2 | 723.9 |
| vref_ok_time | at most 1000 ns | ss | 751.9 | 751.9 |
| vref_ok_vout | at most 2 % | ss | 0.0036 | 0.240 |
| vref_ok_iout | at most 2 % | ss | 0.0093 | 0.010 |
| vref_ok_pd | at most 0.1 V | ss | 1.9e-05 | 1.9e-05 |

vout now settles through the resistor alone (131 kohm against about 62 kohm and the PNP before),
so the bandgap's start-up at ss takes 724 ns of its 1000 ns.
| pd_current | at most 50 uA | ff | 9.541 | 9.523 |

Which state each figure above comes from: the held-ratio tables, the `vco` rows at tt and the
drift, vref and pdcur rows are from the state with equal gate resistors (2.6 kohm). With 25 kohm
and the nodeset: `vco` at ss met every row (swing 0.535 V, Kvco 123.7 MHz/V, overstress -0.207 V)
and `vco_start` at ss read 0.518 V and 24.9 ns. With 9 kohm (the committed state): `vco` at ff met
every row (range_high 4.976 GHz, swing 0.747 V, overstress -0.011 V, Kvco 168.2 MHz/V, kvco_step
0.981). Not run on the committed state: `vco` at tt and ss, `vco_start` at tt, ss and ff, `drift`,
`vref` at tt and ff, and `pdcur` at tt and ss. `vco_start` at ss is the row at risk, since 9 kohm
removes less of the pair's loss than 25 kohm did.

## Status

The oscillator and bias in `ip/` are unchanged. The trial was read on the oscillator's curves and
a replay of calibration only, and the loop benches (lock, settle, spur, drift over supply,
start-up) were not run on it, so it was not taken into the product.
