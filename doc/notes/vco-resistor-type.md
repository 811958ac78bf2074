# Oscillator: high_po in place of xhigh_po

The oscillator's 19 poly resistors were the kit's `sky130_fd_pr__res_xhigh_po_0p35`. That model is a
behavioural resistor whose value follows its own voltage and the substrate's, and each instance
costs several MOSFET evaluations an iteration. They are now `sky130_fd_pr__res_high_po_0p35`, a
linear resistor, of the same resistance at tt and 27 C. Every width stays 0.35 um, the narrowest,
which gives the least capacitance to the substrate for a given resistance.

## Lengths

The two types differ in their heads as well as their sheets. At w = 0.35 um the kit's model gives
xhigh_po 224 ohm of heads plus 7376 ohm/um of body (effective width 0.271 um, length less
0.059 um), and high_po 963 ohm plus 995 ohm/um. The lengths below come from those lines and were
checked by an operating point of each instance at tt, 27 C (within 0.02 %).

| Instance | Role | xhigh_po l (um) | high_po l (um) | R at tt (kohm) |
|---|---|---|---|---|
| xrset | amplitude set | 2.5 | 17.35 | 18.23 |
| xmid_top, xmid_bot | mid-supply divider | 3.5 | 24.76 | 25.60 |
| xband0..3_rin | bit input, slows the edge | 3.5 | 24.76 | 25.60 |
| xband0_rp, _rn | bit 0 node bias | 7 | 50.71 | 51.42 |
| xband1_rp, _rn | bit 1 node bias | 3.5 | 24.76 | 25.60 |
| xband2_rp, _rn | bit 2 node bias | 1.75 | 11.79 | 12.69 |
| xband3_rp, _rn | bit 3 node bias | 0.88 | 5.34 | 6.28 |
| xband0_rg | bit 0 gate pull-down | 12.25 | 89.63 | 90.14 |
| xband1_rg | bit 1 gate pull-down | 6.15 | 44.41 | 45.15 |
| xband2_rg | bit 2 gate pull-down | 3.1 | 21.8 | 22.65 |
| xband3_rg | bit 3 gate pull-down | 1.55 | 10.31 | 11.22 |

The source's comments had given the bank resistors as sheet values without heads (20 kohm inputs,
8.9 to 70 kohm pull-downs). They now give the model's values.

## What moves

- Temperature. high_po has tc1 = 0.514e-3 /K and tc2 = 1.22e-6 /K2 about 30 C, while the
  simulated xhigh_po has none. Against the former resistors the new ones are 0.972 times at -40 C
  and 1.061 times at 125 C (tt). At the sign-off corners the ratio is 1.016 at ss (res high,
  125 C) and 1.010 at ff (res low, -40 C), because the two types' corners differ too.
- Swing. The swing is the bandgap's current times xrset. Once the bandgap's resistors are high_po
  as well, the product is free of the resistor corner and of temperature again. With the
  bandgap still on xhigh_po (this commit), the swing follows xrset alone, which is 1.6 % higher
  at ss and 2.8 % lower at -40 C (the start-up deck's worst swing at ss and -40 C reads 0.629
  against 0.650 V).
- Band capacitance. A longer high_po carries more capacitance to the substrate (the kit's
  cap_p2ps, 0.106 fF/um2). Bit 0's node resistors put 0.9 fF on each switch node where they put
  0.14 fF, so an off bit's capacitance rises and every band moves down by 0 to 1.5 MHz at tt,
  0.7 MHz on average (up to 3.1 MHz at ss, where the temperature adds). The band step near
  4.8 GHz falls by 0.4 to 0.8 MHz.
- Time constants. The gate pull-downs and node resistors move with the same ratios as above. The
  whole bank turning off at once (band 15 to 0, 11 ns read after the edge, ff, 1.89 V) gives bit
  3's gate peak 1.935 V at -40 C (1.936 V before) and 1.932 V at 125 C (1.934 V before). The
  lowest switch node reaches -0.050 V at -40 C (-0.045 V before) and -0.073 V at 125 C
  (-0.037 V before), since the nodes rise to vmid a little slower, still far from the 0.3 V
  junction limit. Those runs were scratch decks made from the `vco` bench's ff deck and not kept.

## Results

Before is run L, the sign-off run of 6c3be57, whose `ip/vco.sp` and `benches/vco.sp` equal
those of 4be58ea. After is `signoff sim signoff/clavenn.toml vco --corner C` at commit 0f67b46,
schematic with wire loads. Every row is met at every corner.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| range_low (GHz) | 4.5179 | 4.5179 | 4.4855 | 4.4855 | 4.5558 | 4.5549 |
| range_high (GHz) | 5.0803 | 5.0788 | 5.1028 | 5.0998 | 5.0321 | 5.0293 |
| band_overlap (MHz) | 84.33 | 85.02 | 49.86 | 50.36 | 81.46 | 81.40 |
| vco_band_step (MHz) | 33.19 | 32.36 | 39.46 | 39.02 | 27.75 | 27.00 |
| vco_kvco (MHz/V) | 158.16 | 158.15 | 117.34 | 116.45 | 159.43 | 158.36 |
| vco_kvco_step | 0.9796 | 0.9788 | 0.9734 | 0.9732 | 0.9766 | 0.9765 |
| vco_swing (V) | 0.6935 | 0.7031 | 0.5699 | 0.5755 | 0.7562 | 0.7595 |
| Largest swing (V) | 0.7734 | 0.7715 | 0.7247 | 0.7366 | 0.8008 | 0.8043 |
| vco_overstress (V) | -0.1041 | -0.1086 | -0.1593 | -0.2049 | -0.0090 | -0.0126 |
| Worst device | xband0_gp vds | same | xband0_gn vbs | xband0_sw vgs | xband0_gp vds | same |
| vctrl load (pF) | 0.4414 | 0.4381 | 0.3563 | 0.3564 | 0.5246 | 0.5233 |
| Kvco band | 7 | 7 | 7 | 7 | 6 | 6 |
| Curve at 0.40 / 0.85 / 1.30 V (GHz) | 4.72832 / 4.79099 / 4.85299 | 4.72813 / 4.79080 / 4.85299 | 4.73690 / 4.80115 / 4.82956 | 4.73653 / 4.80038 / 4.82878 | 4.75700 / 4.80000 / 4.87468 | 4.75530 / 4.79827 / 4.87211 |
| Curve at 0.65 / 1.05 V (GHz) | 4.76058 / 4.82102 | 4.76043 / 4.82083 | 4.77481 / 4.81928 | 4.77409 / 4.81812 | 4.77403 / 4.83364 | 4.77253 / 4.83170 |
| Supply, worst / Kvco band (mA) | 6.300 / 5.990 | 6.302 / 5.986 | 5.993 / 5.564 | 6.043 / 5.613 | 6.471 / 6.180 | 6.523 / 6.247 |
| Power-down (uA) | 0.0755 | 0.0755 | 0.9676 | 0.9675 | 0.00606 | 0.00606 |

The same deck run twice does not repeat to the last digit. Run L's tt deck rerun on this machine
read Kvco 158.40 MHz/V and an overlap of 84.50 MHz (run L: 158.16 and 84.33), every other figure
within 0.2 MHz, so differences of that size above are noise. The single readings of swing also
scatter by up to 25 mV from point to point because the amplitude loop still rings 10 ns after each
change; the average over all 48 points rose by 0.8 mV at tt.

Start-up (`signoff sim signoff/clavenn.toml vco_start --corner ss` at 0f67b46, schematic): worst
swing 0.6288 V at -40 C (run L 0.6499 V), 0.6464 V at 125 C (0.6415 V), start time 16.35 ns at
-40 C (16.38 ns) and 24.55 ns at 125 C (24.54 ns). Both rows are met.

## CPU time

User plus system seconds of the whole call, from `/usr/bin/time -v`, three runs at a time on this
shared machine. Before is run L's tt deck (made from 6c3be57) rerun with `ngspice -b` on this
machine during this work, since run L itself did not record CPU. Its ss and ff decks were not rerun.

| Corner | Before (s) | After (s) |
|---|---|---|
| tt | 709.1 | 645.6 |
| ss | | 667.0 |
| ff | | 653.3 |

The `vco_start` call at ss took 170.9 s for both temperatures.
