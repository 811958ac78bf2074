# Supply-independent reference

The oscillator's frequency followed the supply through two bias lines, the varactor bias (7/11
of vdd from the bias ladder) and the amplitude loop's reference current ((vdd - Vgs) over an
xhigh_po resistor). The `vref` block gives both from a bandgap, so neither moves with the supply,
and its vout falls with temperature so that vvar cancels most of the tank's drift. It sits inside
the bias block (the note on the adopted wiring).

## Design

The core is a current-mode bandgap on the kit's vertical PNP. Q1 is one
sky130_fd_pr__pnp_05v5_W3p40L3p40 and Q2 eight of them, so each branch carries Vbe/R2 plus
dVbe/R1, which is flat over temperature. An OTA holds the two branch nodes equal and drives the
gates of the core mirror.

- Every resistor is high_po 0.69 um wide (the note on the bandgap's resistor type), so the
  unit current is a voltage over a high_po resistor. `iout` is five units, and `vout` is one unit through a resistor of the same kind
  into a PNP of eight units. The resistor's drop is free of the resistor corner, the PNP adds
  its Vbe slope (the note on the varactor bias's temperature slope), and iout tracks 1/R like
  the former reference.
- The mirror units are pfet_01v8_lvt of 32 um by 4 um at 7.5 uA, in weak inversion, so the vout
  branch is still past the knee with 0.47 V across it (ss, supply 90 mV low).
- A drop resistor in each core branch puts the core drains near vout at tt, so every unit sees
  about the same Vsd and the same change of it with the supply.
- The OTA is an lvt nfet pair with a pfet mirror, so its output follows vdd like the core gates.
  Its tail is biased from the core. There is no separate compensation capacitor: the core gates
  (about 1150 um2 of gate) set the dominant pole.
- R2 of the Q2 branch is 8 % below that of the Q1 branch, so the core has no resting point
  between zero and its operating point (see the note on the low-current state). A start-up
  device pulls the core gates down until the OTA bias carries current.
- pd high pulls the core gates to vdd and the OTA bias to ground. Both outputs go to zero.
- `ok` is a timer: a sixteenth of a core unit charges 0.45 pF from the moment the core carries
  current, two inverters follow, and a weak pull-up latches the timer once ok is high. It rises
  about 400 ns after the start-up device lets go, when both outputs are within a few hundredths
  of a percent. pd discharges it. The slow corner charges more slowly, so the wait follows the
  slower start. With an eighth of a unit ok rose 150 ns after pd at ff, with vout still 5.8 %
  off (the `vref` bench at ff on the tree before commit b6386c1), so the timer runs on a
  sixteenth.
- Nodesets on the core gate, the OTA bias and the start node keep the operating points of the
  decks around the block within Newton's iteration limit (the note on the oscillator bench's
  operating point).

| Port | Direction | Value at tt |
|---|---|---|
| pd | in | high for power-down |
| vout | out | 1.143 V at 27 C, falling about 1.9 mV/K, source resistance about 60 kohm, for a gate input |
| iout | out | 37.7 uA sourced, into an nfet diode at about 0.78 V |
| ok | out | high once vout and iout have settled, low in power-down |
| vdd, vss | supply | 1.71 to 1.89 V |

The core current times R is flat within 1 % from -40 to 125 C at tt. The current itself
follows 1/R of high_po, which has a temperature coefficient in the kit's model, so iout is 2.9 %
higher at -40 C and 6.7 % lower at 125 C than at 27 C. vout reads 1.266, 1.143 and 0.943 V at
-40, 27 and 125 C (tt, the block alone). The coefficient cancels in vout (a ratio of resistors)
and in the oscillator's swing set voltage where the set resistor is of the same kind.

## Results

The `vref` testbench steps the block's own supply 90 mV down and then up after start-up, and
reads the change of vout and iout from 200 ns averages. Start-up is the last time vout leaves
3 mV, or iout 1 %, of its final value, counted from pd falling. ok is timed at half the supply,
loaded by a kit buffer's input, and the outputs' error is read at that moment. Each corner runs
at its own temperature (tt 27 C, ss 125 C, ff -40 C).

| Figure | tt | ss | ff | Aim |
|---|---|---|---|---|
| vout (V) | 1.143 | 0.948 | 1.263 | falls with temperature |
| vout change, worst of +/-90 mV (mV) | 0.14 | 0.04 | 0.12 | under 3 |
| iout (uA) | 37.7 | 32.6 | 44.2 | 37.5 |
| iout change, worst of +/-90 mV (%) | 0.10 | 0.04 | 0.12 | under 1 |
| start-up from pd (ns) | 337 | 467 | 260 | under 1000 |
| ok from pd (ns) | 524 | 733 | 356 | under 1000 |
| vout error when ok rises (%) | 0.004 | 0.004 | 0.014 | under 2 |
| iout error when ok rises (%) | 0.018 | 0.003 | 0.019 | under 2 |
| ok in power-down (V) | 6e-7 | 2e-5 | 7e-8 | under 0.1 |
| zero state left | yes | yes | yes | |
| power, delivered current included (uW) | 150 | 119 | 185 | |
| power in power-down (uW) | 0.002 | 0.04 | 0.0003 | |

Runs: `signoff sim signoff/clavenn.toml vref --corner tt|ss|ff` at commit b9848a2, schematic.
With the high_po resistors the figures move by under 1 % except iout at ss (31.5 uA), start-up
and ok at ss (475 and 752 ns) and the small errors when ok rises (the note on the bandgap's
resistor type).
At the four crossings (`python3 scripts/crossings.py --benches vref` at the same commit) every row
is met, with a vout change of at most 0.91 mV (ss, 1.71 V, -40 C) and ok at most 597 ns.

## Open points

- vout overshoots during start-up, to 1.52 V at tt, 1.22 V at ss and 1.72 V at ff (figure
  `vout_peak_v`), because the start-up device pulls the core gates past their final level. The
  oscillator is enabled only on ok, after the overshoot has gone.
- Offset and mismatch are not yet run. An OTA offset of 1 mV moves the core current and vout
  by about 0.8 % (9 mV of vout).
