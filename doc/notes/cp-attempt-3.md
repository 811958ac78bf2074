# Pump: third attempt at charge gain and offset

The pump now uses the low-overdrive lvt cascodes of the second attempt. Every cascode on ibias
(the shared PMOS cascode, its replica, the two copies and the PMOS dump cascode) is pfet_01v8_lvt at
L = 0.35 um, the shared one 192 um wide. The PMOS compensation devices are 70 um, the NMOS ones
9 um, and the PMOS self-bias resistor is 12 um long, which leaves about 0.21 V across the
reference source at tt and 0.17 V at ss. The bench figures, before (`signoff sim
signoff/clavenn.toml pump` at tt, ss and ff on the tree of commit 9930bb2, the previous netlist) and
after (the same at commit 8d486ab):

| Row (limit) | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| pump_charge_gain (at least 0.95) | 0.922 / 0.936 | 0.945 / 0.955 | 0.863 / 0.889 |
| pump_offset at 0.40 V (ps) | 11.1 / 8.0 | 12.5 / 9.6 | 10.6 / 7.3 |
| pump_offset at 0.85 V (ps) | -5.9 / -8.2 | -9.5 / -12.4 | -1.6 / -5.8 |
| pump_offset at 1.30 V (ps) | 5.3 / -3.0 | 9.4 / 1.5 | 6.6 / -1.3 |
| pump_code_settle (at most 300 ns) | 43 / 55 | 64 / 108 | 48 / 75 |
| pump_dummy_error (at most 1 mV) | 0.011 / 0.014 | 0.016 / 0.013 | 0.014 / 0.008 |
| Icp at code 14 and 31 (uA) | 535, 912 / 533, 905 | 442, 752 / 447, 749 | 663, 1134 / 655, 1120 |
| idle output capacitance (fF) | 222 / 231 | 247 / 259 | 200 / 206 |

The charge gain is still missed at tt and ff, always at code 31 with a 600 ps pulse. The offset
is met at every corner but ss, where the row is missed by 2.4 ps at 0.85 V.

## Swing of vctrl during a pulse

A pulse much shorter than R C2 (5.33 kohm and 0.9 pF, about 5 ns) sees the zero resistor hold C1
off, so the pump charges only the shunt capacitor and the loads on vctrl, and vctrl moves by
Icp t / C2. At the loop's design point Icp R and R C1 are fixed, so Icp / C1 is fixed, and with
C1 = 40 C2 so is Icp / C2. Scaling the pump and the filter together does not shrink the swing.
At ss and code 25 (632 uA) a 600 ps pulse puts 0.38 pC on about 1.0 pF (high capacitor corner),
about 0.37 V. At tt and code 31 (about
0.91 mA into 0.9 pF) it is about 0.6 V, so a pulse that starts at 0.85 V ends near 1.45 V or
0.25 V, and the pump has to hold its current over that range. In the bench's 600 ps pair at ff
and code 31, vctrl went from 0.71 to 1.31 V during the lead and from 1.06 to 0.31 V during the
lag (a stand-alone deck of a variant that delivered the full charge, not kept, on a tree between commits 68a3f84 and 9930bb2).

## Start of the offset chains

The two chains that started near 0 V in the second attempt were not a state of the pump. In the
offset deck at tt the operating point failed in gmin stepping and in source stepping, and ngspice
fell back to a transient operating point, which drops the `.ic` values of vctrl and C1. The
chains then ran at vctrl of about 8 mV (offsets 8.2, 47.0 and 47.3 ps, a stand-alone copy of that deck, not kept, on a tree between commits 68a3f84 and 9930bb2).
The same deck converged without the `ngbehavior=hsa` line of the sign-off start-up file, and with the self-bias
resistor at 12 um instead of 10 um source stepping completes at all three corners. Even the
previous netlist reached its operating point at tt only by source stepping. Whether a chain
starts at its vctrl is therefore a matter of the solver's path, and the pump bench does not check
that each chain starts at its intended vctrl.

## Gate-switched output cascodes

We also tried removing the steering switches, so that two cascodes on the DAC node do the
steering, their gates switched between the cascode line and the off rail. No node between the
sources and vctrl then follows vctrl, and the drain of the vctrl cascode is part of the pump's
output capacitance, which the bench accounts for. The cascode lines were ideal copies of ibias and
vcn in these runs (ff, code 31 unless stated, stand-alone decks on trees between commits 68a3f84 and 9930bb2, not kept), so none of them is a
candidate netlist:

| Variant | Gain at 30 ps | Gain at 600 ps | Offset at 0.40 / 0.85 / 1.30 V |
|---|---|---|---|
| Drivers of the present pump | 0.03 | 0.984 | |
| First and middle driver stages 2.5 and 3 times wider | 1.47 | 1.014 | |
| Turn-off edges slowed for make-before-break | | | -53.3 / -58.4 / -61.0 ps |
| The same at ss | 2.25 | 1.176 | -3.8 / -4.0 / -4.5 ps |
| lvt cascodes, 192 um at L = 0.35 um, line 0.15 V above ibias | 1.65 | 1.009 | |

The charge at 600 ps is nearly all delivered, and the offset moves by under 8 ps over the
window, against 17 to 22 ps with steering switches. Two things stop it for now:

- The cascode gates carry an estimated 0.4 pC an edge (256 um at L = 0.15 um swinging 1.1 V), and the
  drivers do not finish an edge inside the 150 ps reset pulse. The pulse width then passes through
  a threshold, so the gain at 30 ps reads 1.5 to 3 and the constant offset moves from -4 ps at ss
  to -60 ps at ff.
- The gates return about 0.8 pC a cycle to the PMOS line, about 120 uA on average at 150 MHz,
  which the self-biased line cannot take. A real version needs buffered cascode lines with
  decoupling, and drivers fast enough for the reset pulse.

## What limits the rows

- Charge gain with steering switches is set by the shared PMOS cascode leaving saturation and by
  nup following vctrl through the on switch (as measured in the second attempt). The lvt cascode
  moves the first, but nup's charge stays, so 0.95 is not reached at tt or ff.
- The offset over the window is a spread from switch charge that changes with vctrl. The new
  compensation widths bring the ends inside 10 ps at tt and ff, while at ss 0.85 V lands at
  -12.4 ps.
- The code settling grew at every corner (108 ns at ss), mostly the down current after the write
  to code 0, and stays well inside 300 ns. The idle output capacitance rose by 9 fF at tt, which
  the filter's shunt sizing reads. At ss the up current at code 31 and 1.30 V now falls 11 %
  below the down current (3.6 % before), because the lvt cascode has less headroom there. The
  charge gain at ss is met at every code the bench tries.
