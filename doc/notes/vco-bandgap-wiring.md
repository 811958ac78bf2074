# Oscillator: amplitude loop and varactor bias from the bandgap (first wiring, not adopted)

The oscillator's amplitude loop takes its reference current from (vdd - Vgs) over an xhigh_po
resistor, and the varactor bias vvar comes from the 7/11 tap of the bias ladder. Both follow
the supply, and pushing at tt is -83 MHz/V through the oscillator's supply and -126 MHz/V
through vvar. We wired the bandgap (`vref`) to set both in a copy of the project, as below. It is
not in `ip/` yet: the `vco` bench's operating point at ff does not converge with it (Open points),
and the pump, lock, cycles and settle benches have not run with it. The netlists in `ip/` are
still those of the first paragraph.

## Wiring

One `vref` instance sat in the bias block and shares its pd. Its vout drives the varactor bias
buffer in place of the ladder tap, and its iout leaves the block on a new port to the oscillator.
The ladder keeps its 2/11 tap for the pump's reference, so the pump's current and code table are
as before. Its 7/11 tap and that tap's 2 pF capacitor are gone.

| Block | Port | Direction | At tt |
|---|---|---|---|
| bias | iosc | out | 37.7 uA sourced from the bandgap |
| vco | iref | in | the same current, into the loop's reference diode |

- vout is 1.146 V at tt, the same as the former tap at 1.8 V, so the buffer needs no divider and
  vvar reads 1.128 V as before (1.1282 against 1.1285 V from the operating point).
- The reference diode is 9.45 um by 1 um in place of 32 um by 1 um, 37.7/127.7 of it, because
  the former reference carried 127.7 uA at tt. Its gate sits at 0.7584 V at tt before and 0.7585 V after,
  so the three sinks carry the same currents.
- en low opens an lvt series switch between iref and the diode, so the bandgap's current stops
  while the oscillator is off and iosc rises to the bias supply. The switch drops 17 mV at tt and
  35 mV at ss and -40 C. A first switch of nfet_01v8 sat with its source at the diode's 0.76 V,
  and at ss, 1.71 V and -40 C the body effect left it barely on: the bandgap's output went to
  1.64 V, into triode, and gave 21.7 uA instead of 32.9 uA.
- bias pd also stops the oscillator, since its reference current comes from the bandgap, so the
  start-up sequence must release bias_pd before vco_en.

At the corners the reference current and vvar then differ from before, because neither follows
the supply nor the threshold. The figures are from the operating point with the oscillator not
yet started (stand-alone operating-point decks in the copy of the project, not kept). The copy was
taken from a tree between commits 0c53954 and ad7dcb7, whose oscillator, bias and divider netlists
and `vco` bench are those of 502b132.

| Operating point | tt | ss | ff |
|---|---|---|---|
| Reference, in the former diode's terms, before (uA) | 127.7 | 105.0 | 159.6 |
| Reference, in the former diode's terms, after (uA) | 127.8 | 110.4 | 149.6 |
| vvar before (V) | 1.1285 | 1.0800 | 1.1791 |
| vvar after (V) | 1.1282 | 1.1260 | 1.1228 |

## Results

The `vco` bench on the schematic with wire loads. Before is run E of the README (commit
502b132). After is `signoff sim signoff/clavenn.toml vco --corner tt` and `--corner ss` in the copy. The ff run (the same with `--corner ff`, with the
first enable switch, which carried the full 44.1 uA there) is void: its operating point printed
the varactor's cosh overflow (the note on the bench's operating point), so its figures below are
read from its log by the bench's script and are not a sign-off.

| Row | Limit | tt before | tt after | ss before | ss after | ff before | ff after (void) |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | at most 4.70 | 4.579 | 4.579 | 4.526 | 4.521 | 4.624 | 4.631 |
| range_high (GHz) | at least 4.90 | 5.173 | 5.173 | 5.185 | 5.178 | 5.135 | 5.157 |
| band_overlap (MHz) | at least 10 | 95.0 | 95.0 | 71.2 | 73.2 | 96.7 | 106.9 |
| vco_band_step (MHz) | at most 45 | 36.3 | 36.1 | 42.7 | 42.7 | 28.0 | 28.4 |
| vco_kvco (MHz/V) | 100 to 200 | 170.6 | 170.4 | 147.0 | 147.8 | 173.0 | 185.1 |
| vco_kvco_step | at least 0.95 | 0.980 | 0.982 | 0.981 | 0.979 | 0.976 | 0.978 |
| vco_swing (V) | at least 0.5 | 0.670 | 0.673 | 0.580 | 0.597 | 0.723 | 0.681 |
| vco_overstress (V) | at most 0 | -0.106 | -0.105 | -0.143 | -0.142 | -0.011 | -0.011 |
| vctrl load (pF) | | 0.44 | 0.44 | 0.37 | 0.38 | 0.51 | 0.50 |
| idd_off_ua | | | 35.2 | | 29.2 | | 43.5 |

The band nearest 4.8 GHz is 9 at tt and 8 at ss, as before, and 10 at ff. At ff vvar is
56 mV lower than before, which raises Kvco there by 12 MHz/V to 185 MHz/V. At ss the reference
is 5 % higher than before and the swing rises by 16 mV. idd_off is the oscillator supply's
current with en low. The bandgap's current no longer reaches that supply, and run E does not
list the former figure.

## Pushing

A short stand-alone deck in the copy (not kept) holds vctrl at 0.85 V in band 9, the band nearest 4.8 GHz at tt,
with every supply at 1.71, 1.80 and 1.89 V, and reads the frequency over 96 cycles from 65 ns
after start, as the `vco` bench's held runs do. The same deck ran with the former netlists. The
runs after the change had the first enable switch, which carries the full reference at tt.
Kvco at tt is 170.8 MHz/V (the `vco` bench at tt in the copy with the first switch).

| Supply (V) | Before (GHz) | After (GHz) | After, bias supply held at 1.80 V (GHz) |
|---|---|---|---|
| 1.71 | 4.82522 | 4.81147 | 4.81032 |
| 1.80 | 4.80660 | 4.80667 | 4.80667 |
| 1.89 | 4.78907 | 4.80535 | 4.80639 |

| Figure | Before | After |
|---|---|---|
| Pushing, 1.71 to 1.89 V (MHz/V) | -200.8 | -34.0 |
| Pushing, 1.71 to 1.80 V (MHz/V) | -206.9 | -53.3 |
| Pushing, 1.80 to 1.89 V (MHz/V) | -194.8 | -14.7 |
| Worst move for 90 mV (MHz) | 18.6 | 4.8 |
| vctrl shift for it at 170.8 MHz/V (mV) | 109 | 28 |
| vvar over 1.71 to 1.89 V (mV) | 118.5 | 13.0 |

The remaining pushing comes from the oscillator's own supply: with only the oscillator's and
the divider's supplies moved, the frequency falls 3.65 MHz from 1.71 to 1.80 V and 0.28 MHz
from 1.80 to 1.89 V. We have not split this further. The tank is centred at vdd, so the fixed
tank capacitors (5 V gates in inversion) and the pair see the supply directly. The bias supply then moves the frequency by about
-12 MHz/V, through the varactor buffer, whose offset moves vvar by 72 mV/V (vout itself moves
under 0.3 mV for 90 mV).

## Open points

- With the bandgap in the bias block the bench's operating point no longer converges by Newton
  alone at ff, and gmin stepping passes the kit varactor through an out-of-range cosh, which voids
  the run (the note on the bench's operating point). ff has no valid run yet.
- The ff figures and the pushing come from the first enable switch, the tt and ss rows from
  the lvt switch. With the first switch tt and ss gave the same rows within 0.5 MHz/V of Kvco
  and 4 mV of swing (the `vco` bench at tt and ss in the copy).
- At ss, 1.71 V and -40 C the oscillator still hardly starts (the note on the oscillator at the
  crossings).
- The pump, lock, cycles and settle benches were not run with the new bias block. Each bias
  instance then holds a bandgap, and the pump bench has two bias blocks for every code. The
  design point's Kvco at ss moves from 147.0 to 147.8 MHz/V.
