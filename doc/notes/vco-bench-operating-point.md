# Oscillator bench: operating point needs a hint

With the bias block's varactor buffer and the oscillator in one deck, the operating point failed
plain Newton iteration, and gmin stepping printed "out of range for cosh" from the kit varactor,
which voids a sign-off run. Each block on its own converged.

**Cause.** The first Newton iterations start from zero on vvar, the follower's feedback and the
varactor gates, and reach trial points where the varactor's log(cosh()) term overflows.

**Fix.** The bench sets `.nodeset v(vvar)` to 0.625 of vdd, near the ladder tap. The operating
point then converges without stepping at every corner.

## With the bandgap in the bias block

Once the buffer follows the bandgap's output, the `vco` deck's operating point at ff again went
to gmin stepping, and the stepping printed the cosh overflow. We found two separate things.

- Newton does converge, but slowly. With the iteration limit raised to 5000 in a copy of the
  deck, the operating point at ff with en high takes 102 iterations, against ngspice's limit of
  100, and 184 at ss. Nodesets that are not close to the answer only move the count about, which
  is why the nodesets tried on the first wiring looked random.
- The overflow comes from the stepping, not from the answer. With the varactor gates biased from
  a fixed source in place of vvar the stepping completes without it, and with the buffer on the
  former ladder tap it does too. Only a buffer that follows the bandgap passes the stepping's
  unconverged trial points of the bandgap through to vvar and so to the varactors. A clamp diode
  on vvar or on the gates does not stop it, because the trial point itself is out of range.

So the fix is to keep Newton well inside its limit, and we did that with starting values and two
off-state devices, none of which changes the circuit's operating point:

- nodesets in the blocks' own netlists near their operating points: the pump reference's OTA
  and follower and the two switch drains at ground in `bias`, the core gate, OTA bias and start
  node in `vref`, and the amplifier's source in `vco` (ngspice honours a nodeset inside a
  subcircuit);
- in `vco`, a pull-up that holds iref at vdd while en is low, and in `vref`, a weak latch that
  holds the ready timer at vdd, so that neither node rests on a current source alone;
- in the bench, `.nodeset v(xdiv.refn_m)={vdd} v(xdiv.refp)=0`, the divider's bypass NOR gates,
  whose stacked nodes sit at the rails and alone held the divider's own operating point past the
  limit at ff.

| Newton iterations, en high / en low | tt, 27 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| bandgap wired, before the fixes | 94 / 101 | 184 / 184 | 102 / over 5000 |
| with the fixes | 31 / 38 | 34 / 38 | 25 / 32 |

The counts are from operating-point copies of the `vco` deck that `signoff sim
signoff/clavenn.toml vco --corner tt|ss|ff` writes at commit b6386c1, with the iteration limit
raised to read the count and the bench's nodesets as above (copies not kept, schematic). With
the fixes every one of the six converges within the normal limit, so no stepping runs.

At -40 C with tt or ss devices (the drift bench's and the start-up deck's cold runs, and the
slow cold crossing) Newton still needs over 100 iterations with these starting values. Those
decks run with a gmin of 0.1 nS, as the start-up and loop decks already do for the varactor's
model, and their runs are what shows whether the stepping stays clean there.

## Still open

The fixes above do not hold everywhere. At ff the `vco` bench's sweep starts cleanly but its
held runs in band 6 (vctrl 0.85 and 0.87 V) again go to gmin stepping and print the overflow,
and so do the `vco_start` runs at -40 C with tt and ff devices (bands 8 and 15) and, after the
vmid capacitors changed, at ff and 125 C. In each of these Newton does not converge at all (over
5000 iterations in a copy with the limit raised), so no iteration limit cures it.

We tried, on operating-point copies of the two decks at commit b9848a2 (five failing cases:
the `vco` held runs at ff in bands 6 and 15, and the start-up deck's bands 8 and 15 at -40 C):

| Attempt | Failing cases left |
|---|---|
| as committed | 5 |
| other starting values for the bandgap's core gate (1.05 to 1.19 V), its outputs and PNP nodes, the buffer or the varactor gates | 4 to 5, a different set each time |
| clamp diodes to ground on vvar, the varactor gates or vout | 3 to 4 |
| a wide lvt diode in place of vout's 62 kohm (a trial current then moves vout by volts, not tens of volts) | 2 |
| skipping gmin stepping for source stepping (`gminsteps=0`), with or without a limit of 400 iterations | 1 (tt, -40 C, band 15) |

The core gate's operating point moves from 0.89 to 1.29 V over the corners and temperatures,
so one starting value cannot suit every run. The deck options are the start-up and oscillator
benches' own lines and are left as they are here; source stepping in place of gmin stepping is
the nearest fix found.

## Operating points over every band, corner and temperature

We ran the `vco` deck's operating point alone (en high, vctrl held at 0.85 V, bands 0 to 15 one
after the other with alterparam and reset, ngspice in its HSPICE-compatible mode as the sign-off
runs it) at tt, ss and ff and at -40, 27 and 125 C. The netlists are those of commit 2a4009a;
the decks are op-only copies of the `vco` deck and were not kept (schematic). An entry counts
the bands, of 16, in which plain Newton failed and gmin stepping ran.

| Deck | tt -40 / 27 / 125 C | ss -40 / 27 / 125 C | ff -40 / 27 / 125 C |
|---|---|---|---|
| as committed | 16 / 0 / 0 | 16 / 16 / 0 | 14 / 11 / 0 |
| bias block replaced by 1.2 V on vvar and 38 uA into iref | 5 / - / - | - / 0 / - | 14 / 11 / - |
| bandgap replaced by 1.14 V and 38 uA inside the bias block | 5 / 0 / 0 | 8 / 0 / 0 | 14 / 11 / 0 |
| as the row above, divider removed from the tank (ff, -40 C) | | | 0 / - / - |

So there are two separate causes, and the sign-off runs see only the cold and the ff ones.

- The bandgap. The bias block alone (its iosc into a diode like the oscillator's, its outputs
  otherwise unloaded) fails Newton at ss and 27 C and converges once the bandgap is replaced by
  sources. This accounts for ss at 27 C and for most of tt and ss at -40 C. The bandgap's own
  starting values (pgate 1.14 V) are far from its ss answer (0.989 V at 27 C).
- The oscillator with the divider on the tank. With the bias block ideal, the oscillator alone
  and the divider alone each converge at ff and -40 C in every band, and together they fail in
  14 bands. The failing bands follow the bank code, not the bias, so this is the case the held
  runs in band 6 meet. A nodeset on every divider node at its converged value, or on the
  divider's outputs at 0.8 of vdd, does not change the failing set. A nodeset on the enable
  inverter's output (xdut.enb) clears band 6 at ff and -40 C but not the other bands, so it is
  luck of the trajectory and was not kept.

The cosh overflow appears only with the real bandgap, as found above: its unconverged trial
points reach vvar through the buffer. With an ideal bandgap the stepping runs clean in every
case, but stepping still runs.

The `vco_start` deck's own operating points (en low, its gmin of 0.1 nS) fail in the same
pattern: every band at tt -40 C, ss -40 C, ss 27 C and ff -40 C, the odd bands at ff 27 C, and
none at 125 C. Its void run at ff and 125 C is a different fault. In the run log of `signoff sim
signoff/clavenn.toml vco_start --corner ff --at temp=125` at 7d23c81 the operating points of all
three bands converge, and band 0's transient stops at 19.8 ns with the timestep too small at
outp, after the cosh overflow in the same varactor.

Not yet done: locating the node in the oscillator and divider pair that stalls Newton (the
non-KLU solver's singular-node report is the next step), a proper start value for the bandgap
at ss, and the `vco_start` deck's operating points with en low, whose vmid nodeset still reads
vdd/2 although vmid sits at vdd while en is low. The `vco` run at ff and the `vco_start` runs at
tt and ff at -40 C and at ff and 125 C stay void.

## The bank's switch nodes

The failing bands are those that mix on and off bits: at ff and -40 C, with the same op-only
decks, bands 0 and 15 converge by Newton and bands 1 to 14 do not. An off bit holds its switch
nodes at vmid through its lvt drivers and two xhigh_po bias resistors, an on bit holds them at
ground, and with both kinds present Newton wanders into the region of the resistors' voltage
fit where it has false roots. Start values for each bit's switch nodes (sw<k>p, sw<k>n and
band<k>b), computed in the deck from the band parameter (vmid for an off bit, ground for an on
bit), let plain Newton converge in all 16 bands at ff at -40 and 27 C, at tt at 125 C and at ss
at 125 C, with the cells as committed. The `vco` and `vco_start` decks now carry them; in
`vco_start`, where en is low, the off level is vdd, as is vmid, whose start value moved from
vdd/2 to vdd, with vmidb at ground.

The bandgap's part is not mended. With the bank's start values and the bandgap replaced by
sources every corner and temperature converges; with the real bandgap the outcome depends on its
start values, which no fixed set fits: without the vref nodeset tt and ss at -40 C, ss at 27 C
and ff at -40 C converge and ff at 27 C fails, and with pgate started at vdd - 0.7 V ff and ss
at 125 C converge and tt and ss at -40 C fail. The committed values are kept.

Runs: op-only copies of the `vco` deck of bf42a0c's tree over bands 0 to 15 (not kept, schematic).
