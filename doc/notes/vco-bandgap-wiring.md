# Oscillator: amplitude loop and varactor bias from the bandgap

The bandgap (`vref`) sits inside the bias block and shares its pd. Its vout drives the varactor
bias buffer in place of the ladder's 7/11 tap, its iout leaves the block as iosc and sets the
oscillator's amplitude loop through the new vco port iref, and its ready flag leaves the block as
vref_ok. The ladder keeps its 2/11 tap for the pump, so the pump's current and code table are as
before. The former 7/11 tap's node keeps its 2 pF capacitor, so the ladder the pump sees is the
same.

| Block | Port | Direction | At tt, 27 C |
|---|---|---|---|
| bias | iosc | out | 37.7 uA sourced from the bandgap |
| bias | vref_ok | out | high 524 ns after pd falls, low in power-down |
| vco | iref | in | the same current, into the loop's reference diode |
| clavenn | vref_ok | out | after rc_trip; 10 fF of wire, iosc 15 fF |

## Design

- vout is a core unit through 62 kohm of xhigh_po into a PNP of eight units, 1.143 V at 27 C and
  falling with temperature, so vvar cancels most of the tank's drift (the note on the varactor
  bias's temperature slope). vvar reads 1.126 V at tt against 1.128 V before.
- The reference diode is 9.45 um by 1 um in place of 32 um, 37.7/127.7 of it, so its gate sits
  at 0.759 V at tt as before and the three sinks carry the same currents.
- en low opens an lvt series switch between iref and the diode and closes a pull-up that holds
  iref at vdd, so the bandgap's output device carries nothing while the oscillator is off. A
  first switch of nfet_01v8 sat with its source at the diode's 0.76 V, and at ss, 1.71 V and
  -40 C the body effect left it barely on: the bandgap's output went to 1.64 V, into triode,
  and gave 21.7 uA instead of 32.9 uA.
- The mid-supply divider (xmid_top, xmid_bot, 29 to 43 uA) is opened by an lvt switch while en
  is low. vmid is then held at vdd on 1 pF and vmidb at ground on 2.5 pF, and neither draws
  current. When en rises the switch joins them, and vmid lands near half the supply by charge
  sharing within a few ns, before the tank's swing builds up. The divider's own 35 ns time
  constant would have left the off bits' nodes near vdd while the tank starts. With en low the
  off bits' nodes sit at vdd with their switches' gates at ground (1.89 V across, under the
  1.95 V rating) and no junction is forward-biased.
- The off bits' nodes and junctions (about 1.4 pF) discharge into vmid as well. With 1.6 pF on
  vmid and 1.9 pF on vmidb, vmid landed at 1.15 V at ff and 125 C and settled only over the
  divider's time constant, and bit 3's off switch saw 1.97 V from node to gate as the tank
  started, over its rating. With 1 and 2.5 pF:

| Start from en, band 0 (most bits off) | tt, 125 C | ff, 125 C |
|---|---|---|
| vmid 5 ns after en (V) | 0.898 | 0.950 |
| off switch nodes, lowest while starting (V) | 0.15 | 0.10 |
| off switch node less gate, highest (V) | 1.80 (en low) | 1.89 (en low) |

  These are from copies of the `vco_start` deck that `signoff sim signoff/clavenn.toml vco_start
  --corner tt|ff --at temp=125` writes, run to 60 ns with the bank's nodes saved, at commit
  7d23c81 (schematic, copies not kept).
- bias pd also stops the oscillator, since its reference current comes from the bandgap. The
  sequencer enables the oscillator on vref_ok and waits 40 logic cycles.

## Results

Schematic with wire loads. Before is run J of the README (commit 9ea54ff). After is
`signoff sim signoff/clavenn.toml vco --corner tt|ss` at commit 7d23c81 (tt at 27 C, ss at
125 C). The ff run (-40 C) at commit b9848a2 is void (Open points) and was not rerun.

| Row | Limit | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|
| range_low (GHz) | at most 4.70 | 4.518 | 4.518 | 4.468 | 4.486 |
| range_high (GHz) | at least 4.90 | 5.080 | 5.080 | 5.101 | 5.103 |
| band_overlap (MHz) | at least 10 | 84.50 | 84.33 | 66.94 | 49.86 |
| vco_band_step (MHz) | at most 45 | 32.77 | 33.19 | 39.01 | 39.46 |
| vco_kvco (MHz/V) | 100 to 200 | 158.4 | 158.2 | 143.1 | 117.3 |
| vco_kvco_step | at least 0.95 | 0.9788 | 0.9796 | 0.9766 | 0.9734 |
| vco_swing (V) | at least 0.5 | 0.6990 | 0.6935 | 0.5646 | 0.5699 |
| vco_overstress (V) | at most 0 | -0.1018 | -0.1041 | -0.1582 | -0.1593 |
| vctrl load (pF) | | | 0.44 | | 0.36 |
| idd_off_ua | | | 0.08 | | |

The band nearest 4.8 GHz is 7 at tt and at ss. At ss and 125 C vvar is 0.948 V in place of
1.080 V, which moves the varactors along their curve: Kvco falls to 117.3 MHz/V and the smallest
overlap to 50 MHz, both inside their rows. With en low the oscillator's supply draws 0.08 uA at
tt (b9848a2), the mid-supply divider's 35 uA gone.

The `vco_start` rows, `signoff sim signoff/clavenn.toml vco_start --corner C --at temp=T`
(the bias block's bandgap runs from the start, en rises at 1 ns). Before is run J, worst of -40
and 125 C: 0.679, 0.555 and 0.797 V and 27.7, 33.9 and 18.8 ns at tt, ss and ff.

| Run | b9848a2 swing (V), start (ns) | 7d23c81 swing (V), start (ns) |
|---|---|---|
| tt, 125 C | 0.712, 18.8 | 0.712, 18.8 |
| ss, -40 C | 0.654, 16.4 | 0.654, 16.4 |
| ss, 125 C | 0.616, 24.3 | 0.616, 24.3 |
| ff, 125 C | 0.772, 14.6 | void |
| tt, -40 C | void | not rerun |
| ff, -40 C | void | not rerun |

The `drift` bench (band chosen by the logic's search at one extreme of temperature and supply,
vctrl holding 4.8 GHz at the other, both diagonals both ways), `signoff sim signoff/clavenn.toml
drift --corner tt|ss|ff` at commit b9848a2, schematic. Cold is -40 C, hot 125 C, low 1.71 V,
high 1.89 V. Before the wiring every corner read -0.20 V (the note on drift with the references
on vdd).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl cold low (V) | 7, 0.832 | 7, 0.765 | 6, 0.800 |
| same band hot high (V) | 0.846 | 0.815 | 0.565 |
| band, vctrl cold high (V) | 7, 0.833 | 8, 0.985 | 6, 0.803 |
| same band hot low (V) | 0.818 | 1.150 | 0.759 |
| drift_margin_v (V, at least 0.05) | 0.418 | 0.150 | 0.165 |

At tt the tank now holds within 15 mV of vctrl over the whole range. At ff heating moves vctrl
down by about 0.14 V and the supply's 180 mV by about 0.10 V (from the two diagonals), so the
slope over-compensates there; the sizing runs used the former amplitude loop, whose reference
rose with temperature.

The whole transistor loop, `signoff sim signoff/clavenn.toml cycles --corner tt` at commit
b9848a2: the preset puts band 7 and code 16 at 0.8205 V (Kvco 152.5 MHz/V), and the loop counts
exactly 32 oscillator cycles a reference cycle with the correct sign of correction (rows met),
27.9 mW in all.

The pump is unchanged in its DC currents (code 13 reads the same up and down currents to the
last digit over the window), and `signoff sim signoff/clavenn.toml pump --corner tt` reads a
charge gain of 0.9563 and an offset of 7.804 ps at b9848a2, against 0.9582 and 7.716 ps from
the same bench at a90a482. The code settling (58.31 ns) and the dummy error (0.0092 mV) are the
same. The same bench with the bias block's nodesets taken out, or with the former tap's 2 pF put
back, reads 0.9572 and 0.9567, both at 7.804 ps. The move is in the transient readings only,
and we have not traced it further; the extra nodes' share of the time step control is the likely
cause.

## Open points

- The `vco` run at ff and the `vco_start` runs at tt and ff at -40 C (b9848a2) and at ff and
  125 C (7d23c81) are void: in some of their operating points Newton does not converge, and the
  gmin stepping that follows passes an unconverged trial point of the bandgap through the buffer
  to vvar, where the kit varactor's cosh overflows (the note on the oscillator bench's operating
  point). The ff sweep's own operating point converges, and the held runs in band 6 do not. Which
  runs fail moves with small changes anywhere in the deck, as the 2.5 pF on vmidb showed.
- The pushing of the earlier wiring (-34 MHz/V at tt against -201 MHz/V) is not rerun; the
  `drift` bench covers supply and temperature together.
