# Oscillator preset shared between the benches of a corner

The lock, cycles and settle benches each ran the oscillator preset on their own, seven times a
sign-off run, although the benches of one corner get the same result. For a while the first bench
of a corner that asked for it computed it, and the others of the same run read it, so a sign-off
run computed three presets (tt, ss and ff) in place of seven. The sharing has since been removed
(the last section).

## How the benches shared it

- The key is a SHA-256 over everything the result depends on: the header's text, the subcircuits
  that the preset's decks instantiate together with all they instantiate in turn, any netlist line
  outside a subcircuit, the coil model, the source of the preset's own modules (`preset.py`,
  `loopmeas.py`, `ngspice_run.py`, `design_point.py`), the step, ngspice's start-up file and the
  corner's settings. The subcircuits are read from the bench's own netlist, so settle's netlist,
  which lacks tspc16, gives the same key as the one of cycles and lock.
- The entries lie in `preset_shared/` beside `spec/` in signoff's run folder. signoff empties that
  folder before each run, each fault and each `signoff sim` call has a run folder of its own, and a
  fault's copy of the project leaves run folders out, so an entry never outlives its run. A bench
  whose folder is not inside a run folder computes its preset and says so.
- Each key has an exclusive lock. The first bench computes while the others wait, then writes a
  JSON entry to a temporary file and renames it. A garbled entry is computed again. A failed preset
  is recorded as well, so that the other benches fail with its reason instead of each trying again
  in turn.
- Each bench prints whether it computed the preset or read it, and from which bench folder. The
  settling bench's `preset_cpu_s` is the CPU it spent on the preset itself, about 0.1 s where it
  read it.

## Measurements

Schematic, tt. The runs without sharing are two `signoff sim` calls, one a bench
(`signoff sim signoff/clavenn.toml settle --corner tt` and the same with `cycles`), on the tree of
commit 6d9416c. The shared run is one call with both benches at two cores
(`signoff sim signoff/clavenn.toml cycles settle --corner tt -j 2`) at commit 0d6bee7, where cycles
computed the preset and settle waited for it. CPU is user plus system time from
`/usr/bin/time -v`, split by sampling each ngspice process once a second.

| Bench | Without sharing | Shared |
|---|---|---|
| settle, preset | 418.0 s | 0.1 s (read) |
| settle, rest | 247.0 s | 236.9 s |
| cycles, preset | about 399 s | 456 s |
| cycles, rest | 389 s | 344 s |
| Both benches | 1455.8 s | 1043.4 s |
| Wall time | 11.1 and 13.2 min | 13.4 min |

The cycles bench's loop decks ran the same text in both runs and took 45 s less in the shared one,
which is the machine's spread between runs, not an effect of sharing.

The two benches printed the same figures to the last digit in both runs, the preset's and the
loop's alike (band 10, code 20, Kvco 159.951 MHz/V, vlock 0.888037 V, start error 540.0789 ps, ten
counts of 32, power 27.740 mW), and every deck they ran is the same text apart from the folder
names. The entry keeps every number as Python writes it, which reads back to the same bits.

The shared run saved one preset, 412 s or 28 % of the pair. Over a sign-off run, four of the seven
presets go, about 28 CPU minutes at the 7 minutes a preset took here. A whole sign-off run has not
been measured with the change.

## One transient for both decks: left out

The search deck could go on into the chosen band's curve readings in the same transient, which would
save the curve deck's 70 ns start-up. The last band the search reads need not be the chosen one (at
tt it reads 9 and picks 10), so the deck would switch a bit off after the search and then wait for
the tank's amplitude to settle again. The search's own readings show how slow that is. At tt it read
band 10 at 4.78894 GHz 9 ns after its switch, against 4.79382 GHz in the curve deck after 70 ns, 4.9
MHz apart. We estimate that holding the curve to 0.1 MHz needs some 40 ns after the switch, and more
at ff, where the start-up still rings at 40 ns. That would save at most 30 ns of the 238 ns, about a
minute of CPU a preset and three a sign-off run once the presets are shared, against figures that
must hold to 0.1 MHz at every corner. We kept the two decks and did not run the combined one.

## Removed

The sharing broke the rule that benches share no results and write no cache. A row of one bench
stood on a simulation that another bench had run, and a fault's rerun of a bench could read an
entry that it did not make, so a fault that moved the preset could pass unseen. The design review
lists it as K4.

The shared folder, its key, lock and entries, and their tests are gone. The lock, cycles and settle
benches each run their own preset again. To keep the CPU time down, the preset now starts the tank
near its amplitude, and the lock and cycles benches read only the levels they need (the note on the
preset's pre-charged start).
