# Start-up deck: operating point at -40 C and the cosh overflow

The `vco_start` deck finds its operating point with en low in bands 0, 8 and 15 and then starts
the oscillator from en. In the sign-off run of 6c3be57 (run L) three of its six runs were void,
because ngspice printed "out of range for cosh" from the kit varactor and any ngspice error
voids a run:

- tt and ff at -40 C: plain Newton fails with en low, and the dynamic gmin stepping that follows
  prints the overflow (tt in band 15, ff in all three bands), although the stepping completes;
- ff at 125 C: the operating points converge, and band 0's transient overflows the same term and
  stops at 19.8 ns with the time step too small at outp.

ss at -40 C also goes to gmin stepping, but its stepping runs clean. The other runs read:

| Run L (schematic) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| swing, worst band (V) | void | 0.750 | 0.650 | 0.641 | void | void |
| start, worst band (ns) | void | 18.78 | 16.38 | 24.54 | void | void |

## Cause

We ran op-only copies of the decks that signoff wrote for run L (the oscillator, bias, bandgap,
divider and bench are unchanged from 6c3be57 to 4be58ea), bands 0, 8 and 15 with alterparam and
reset as in the deck, in ngspice-45's HSPICE-compatible mode. Each copy takes about 2 s of CPU
and reproduces run L's messages exactly.

- The overflow comes through vvar. With the oscillator's vvar pin on a 1.2 V source and the bias
  block left in place and loaded as before, the stepping still runs at every -40 C corner but
  prints no overflow. The overflow's argument (-1181 at tt, -1217 at ff) puts the varactor at
  about -260 V, and in DC the varactor gate sits on vvar through its bias resistor.
- Newton's failure has two sources. The bias block alone (iref into a diode, oscillator and
  divider removed) fails at tt and -40 C and converges at ss and ff. The oscillator and divider
  with an ideal bias (1.2 V on vvar, 38 uA into iref) fail at tt and ff and converge at ss.
  Together they fail at all three corners.
- Probes that raise an error once a node passes 20 V (each probe's error aborts that load, so
  they disturb the path somewhat) show the divider's node gdqp1 leaving first during plain
  Newton, and during the gmin stepping the bandgap's xrdb body node and timer node, then the body
  of the varactor bias resistor xvbias_p between vvar and gatep.
- Newton does not converge even from a nearby solution. A DC sweep of temperature from 125 C
  down to -40 C in 5 K steps, each point started from the one before, needs gmin stepping at
  many points and prints the overflow at all three corners, also with 1000 iterations a point.
  With 2000 iterations for the operating point ss converges by Newton, tt and ff do not. So the
  failure is not a poor start, and no start value cures it.

## Attempts

Every attempt is a deck option or a start added to the op-only copies, counted over bands 0, 8
and 15 at the three corners and at -40 and 125 C. At 125 C every variant converged cleanly
except where noted.

| Attempt | Overflow at -40 C | Other effect |
|---|---|---|
| as committed | tt (band 15), ff (0, 8, 15) | ss steps cleanly |
| `gminsteps=0` (source stepping) | tt, all bands, arguments up to 2e5 | ss and ff clean |
| `gminsteps=0 srcsteps=20` | none printed | stepping fails at tt and ss, ff goes to the op by transient and runs past 90 s |
| `gminsteps=10` (fixed ladder) | tt, ss | ladder fails, then source stepping |
| `gminsteps=100` | tt, ss, ff | ladder fails, then source stepping |
| `noopiter` | tt, ff as committed | stepping now runs at 125 C as well |
| gmin 1e-12, 1e-9, 1e-8 in place of 1e-10 | a different set each time (ss and ff; ff; tt and ff) | |
| `itl1=2000` | tt, ff | ss converges by Newton |
| Sparse solver in place of KLU | ff | tt steps cleanly |
| DC temperature sweep from 125 C as continuation | tt, ss, ff | stepping at many points |
| op by transient (`optran`), ngspice's default 100 ns step to 10 us | | tt band 15 not done after 12 CPU minutes |
| op by transient for 2 ps | none | returns the nodesets, not an operating point |

The gmin and solver rows move the failing set about, as the note on the oscillator bench's
operating point found for start values. None clears every run, so the deck is unchanged.

## With high_po resistors

The oscillator, the bandgap, bias's tail resistor and the divider's gate bias moved from xhigh_po
to high_po (the notes on each block's resistor type). Their voltage-dependent bodies were among
the first nodes to leave in Newton, and with them gone ff at -40 C and ff at 125 C run clean with
the deck's gmin of 0.1 nS (`signoff sim signoff/clavenn.toml vco_start --corner ff` at c018b95).
The gmin then picks which run fails, so we read op-only copies of the decks at tt, ss and ff and
-40 C over bands 0, 8 and 15, and the whole bench at each corner:

| gmin | Operating point at -40 C | Whole bench |
|---|---|---|
| 0.1 nS | tt bands 8 and 15 and ss every band overflow in gmin stepping | tt and ss at -40 C void |
| 0.3 nS | tt bands 8 and 15 overflow | tt at -40 C and ff at 125 C (band 0's transient) void |
| 0.5 nS | tt band 15 overflows | tt at -40 C void, the other five met |
| 1 nS | tt band 15 overflows; at ss the bandgap settles with both PNPs off (vvar 0.85 V against 1.23 V), so the tank never starts | ss at -40 C missed (swing 0.25 mV) |
| 1 nS, source stepping (`gminsteps=0`) | no overflow; at ss the same state with both PNPs off | ss at -40 C missed |

The op by transient (`optran 1 0 0 1n 1u 0`, set after each `reset`) gave tt at -40 C without an
overflow in 156 CPU s, with vvar still 31 mV short of its operating point after 1 us, and
overflowed at ss. The deck now runs with 0.5 nS, and tt at -40 C stays void.

The state with both PNPs off appears only with a gmin of 1 nS, which leaks 0.3 nA across each
junction at 0.28 V. In a transient from power-down the bandgap starts at every corner (the vref
bench), but the state shows how little holds the core above it at ss and -40 C.

## Still open

- tt at -40 C: Newton fails with en low in bands 8 and 15, and the gmin stepping overflows the
  varactors. The node on which Newton cycles is not found yet.
- A fix inside the deck would need an operating point that keeps the bias block's trial points
  away from vvar, or a Newton that converges, and neither option of ngspice tried here gives one.

Runs: op-only copies (not kept, schematic) of the decks written by the sign-off run of 6c3be57,
the same circuit as 4be58ea, and run L's own logs for the table of figures.

## Closed by the power-up

The deck no longer has an operating point. It powers the blocks up from zero supplies with `uic`,
and the sequencer's flops raise en on vref_ok, so none of the failures above can occur in it.
At commit 5c33a86 all six runs are measured and both rows are met (the note on the start-up
deck's power-up). The `vco` bench and the other decks that start from an operating point keep
the findings of this note.
