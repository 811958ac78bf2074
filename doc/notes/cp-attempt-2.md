The pump stays as in the first attempt. No variant of the second attempt was at least as good on
every row at every corner, so none was kept. The bench figures below are from the unchanged
netlist into the present filter (C1 36 pF, shunt 0.25 pF), runs of `signoff sim signoff/clavenn.toml pump` at tt, ss and ff on the tree of commit ea38320.
The smaller shunt lets vctrl swing further during a pulse, so the charge gain is 0.008 to 0.012
below the first attempt's runs into the 50 pF filter (0.931, 0.953 and 0.875).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| pump_charge_gain | at least 0.95 | 0.922 | 0.945 | 0.863 |
| pump_offset (0.40 / 0.85 / 1.30 V) | at most 10 ps | 11.1 / -5.9 / 5.3 | 12.5 / -9.5 / 9.4 | 10.6 / -1.6 / 6.6 |
| pump_code_settle | at most 300 ns | 43 | 64 | 48 |

The experiments used the bench's own decks on one chain at a time (stand-alone decks, not kept,
on the trees between commits 72c0cb3 and ea38320), mostly at ff, where the charge gain is worst, and into the 50 pF filter
unless stated otherwise.

## Where the top-code charge goes

We put zero-volt probes at the shared PMOS cascode's drain and at the up switch's drain and ran
the 600 ps lead at code 31 at ff. As vctrl rose from 0.79 to 1.27 V, the cascode
current fell from 1136 to 858 uA, and the up switch delivered 715 uA at the end of the pulse. The
DC current at 1.27 V is about 1090 uA, so the DC sweep hides most of the loss.

- The DAC node behind the cascode moved by only 8 mV while the cascode took 280 uA less than the
  sources gave. It behaves like about 17 pF, because the 360 source fingers sit near triode (0.06
  V across them at tt, 0.15 V at ff) and carry a large gate-drain charge. Within a pulse the
  cascode's own drain resistance therefore holds the current alone.
- The regular-Vt cascode at L = 0.15 um runs at about 0.96 V of Vsg, an overdrive near 0.4 V. Above
  about 1.1 V on vctrl it is at the edge of saturation, and its drain resistance there is about
  0.6 kohm.
- The other 140 uA charges nup, which follows vctrl through the on switch (about 0.28 pF at 0.85
  V, rising as the cascode leaves saturation). That charge goes to the dummy side when the pulse
  ends.

The same mechanism explains why the loss grows with the code (2.8, 5.1 and 7.8 % at codes 0, 14
and 31 at tt against the ideal source): the swing of vctrl during the pulse grows with Icp.

## Variants that did not help

| Variant (ff, code 31, 600 ps) | Charge gain |
|---|---|
| First attempt | 0.876 |
| Ideal follower in place of the dummy buffer | 0.790 |
| Dummy capacitor 8 pF, Miller capacitor 4 pF | 0.868 |
| Up switches halved to 60 um | 0.871 |
| Switches between the DAC node and two output cascodes | 0.721 |

The dummy buffer is slow in large signal. Its first stage slews about 20 mV/ns (about 40 uA into
the 2 pF Miller capacitor), so after a top-code pulse vdum trails vctrl by up to 0.45 V for more
than one reference cycle. An ideal follower made the charge gain worse, so that lag is not what
costs the charge.

With the cascodes at the output, nup no longer follows vctrl and the offset spread over the
window fell to 9 ps at ff, but a constant offset of about +100 ps appeared and the up current at
code 31 fell 7 % from 0.85 to 1.30 V.

## Low-overdrive lvt cascode

The most useful change was an lvt cascode at L = 0.35 um (the shortest the kit models) at a low
overdrive, with the replica and every other cascode on ibias changed to match and the self-bias
resistor cut from 26 to 10 um, so that the sources get 0.19 V at tt and 0.12 V at ss.

| Cascode width (ff, code 31, 600 ps) | Charge gain |
|---|---|
| 384 um | 0.891 |
| 256 um | 0.900 |
| 192 um | 0.906 |
| 128 um | 0.916 |

Narrower is better because nup carries less drain, but at 128 um the up current at code 31 is
9.7 % below the down current at tt. At 192 um, with the compensation devices re-sized (PMOS 70
um, NMOS 9 um), the offset at ss read 10.1, -12.1 and -0.6 ps. The full bench at tt into the
36 pF filter (`signoff sim signoff/clavenn.toml pump --corner tt` with this variant, not kept, on the tree of commit ea38320) gave a charge gain of 0.938 against 0.922, but two of
the three offset chains started in a wrong operating point, with vctrl and vdum collapsing to
about 0 V in the first 1.3 ns (offset 47 ps). The code settling rose from 43 to 56 ns and the up
and down currents at code 31 differed by up to 8.1 %. The variant was dropped.

## What limits the rows

- Charge gain needs a PMOS cascode that stays saturated up to about vdd - 0.3 V inside a 600 ps
  pulse while nup stays small. The best variant reached 0.906 at ff, where 0.95 is needed.
  Holding the DAC node still is not the issue. The cascode's drain resistance and nup's charge
  are.
- The offset is a spread over the window, with the largest values at 0.40 V. The compensation
  widths move the whole curve by about 5 ps for a third of the NMOS device, but they do not
  narrow it. The spread is 17 ps at tt and 22 ps at ss, so at ss no shift of the curve can fit
  inside the 20 ps the row allows.
- A servo that holds the up current equal to the down current at the actual vctrl is not built
  yet. The DC mismatch it would remove accounts for only about 2 to 4 ps of the spread at ss.

The third attempt (the note on the pump's third attempt) kept the low-overdrive lvt cascode of this
attempt with its operating point fixed.
