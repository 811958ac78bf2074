# Supply-independent reference

The oscillator's frequency follows the supply through two bias lines, the varactor bias (7/11 of
vdd from the bias ladder) and the amplitude loop's reference current ((vdd - Vgs) over an xhigh_po
resistor). The `vref` block gives both from a bandgap, so neither moves with the supply.

## Design

The core is a current-mode bandgap on the kit's vertical PNP. Q1 is one
sky130_fd_pr__pnp_05v5_W3p40L3p40 and Q2 eight of them, so each branch carries Vbe/R2 plus
dVbe/R1, which is flat over temperature. An OTA holds the two branch nodes equal and drives the
gates of the core mirror.

- Every resistor is xhigh_po 1.41 um wide, so the unit current is a voltage over an xhigh_po
  resistor. `iout` is five units, and `vout` is one unit into a resistor of the same kind.
  vout is then free of the resistor corner, and iout tracks 1/R like the former reference.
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

| Port | Direction | Value at tt |
|---|---|---|
| pd | in | high for power-down |
| vout | out | 1.146 V, source resistance about 150 kohm, for a gate input |
| iout | out | 37.7 uA sourced, into an nfet diode at about 0.78 V |
| vdd, vss | supply | 1.71 to 1.89 V |

The core current is flat within 1 % from -40 to 125 C at tt, and vout spans 9 mV over that
range. The kit's xhigh_po shows no temperature coefficient in ngspice. On silicon its
coefficient cancels in vout (a ratio of resistors) and in the oscillator's swing set voltage (iout
times a resistor of the same kind), but it moves iout itself.

## Results

The `vref` testbench steps the block's own supply 90 mV down and then up after start-up, and
reads the change of vout and iout from 200 ns averages. Start-up is the last time vout leaves
3 mV, or iout 1 %, of its final value, counted from pd falling.

| Figure | tt | ss | ff | Aim |
|---|---|---|---|---|
| vout (V) | 1.146 | 1.138 | 1.141 | about 1.15 |
| vout change, worst of +/-90 mV (mV) | 0.30 | 1.35 | 0.85 | under 3 |
| iout (uA) | 37.7 | 32.6 | 44.2 | 37.5 |
| iout change, worst of +/-90 mV (%) | 0.10 | 0.04 | 0.12 | under 1 |
| start-up from pd (ns) | 612 | 752 | 504 | under 1000 |
| zero state left | yes | yes | yes | |
| power, delivered current included (uW) | 150 | 119 | 185 | |
| power in power-down (uW) | 0.001 | 0.03 | 0.0002 | |

Runs: `signoff sim signoff/clavenn.toml vref` at tt, ss and ff at commit 370c855. A power-on ramp of 1 us with pd low
also settles to the same vout at ss and ff (stand-alone decks on the tree of commit 370c855, not kept).

## Open points

- vout overshoots during start-up, to 1.49 V at tt, 1.31 V at ss and 1.73 V at ff (figure
  `vout_peak_v`), because the start-up device pulls the core gates past their final level. The
  oscillator's varactor gates see this through the follower.
- Offset and mismatch are not yet run. An OTA offset of 1 mV moves the core current and vout
  by about 0.8 % (9 mV of vout).
