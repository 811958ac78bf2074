# Settling run: CPU time of the oscillator preset

The preset reads the oscillator with its coil, the bias block and the CML divider with its
converters, at 4 ps steps (52 a cycle). Its first harness also carried tspc16 on the converter's
divider output and the idle pump on ibias, as the top level does.

**Seen.** At tt, on a shared machine, 5 ns of that harness took 21 s of transient time, about
4 s of CPU per simulated ns. The parts added, in order: oscillator and bias 2.3 s, CML divider
3.7 s, converters and their loads 6.1 s, tspc16 6.7 s, pump 2.5 s. The first timeline (a 200 ns
start-up wait in each deck, 19 ns a band) needed over 1 us of oscillator time, near an hour of CPU
a corner against a budget of about 20 minutes for the whole settling run.

**Cause.** tspc16 and the pump cost a third of the deck and change nothing on the tank: the
tank sees the divider's input, and vvar's buffer takes its bias from the bias block's own OTA
tail, not from ibias. The old start-up drift (3.6 MHz over about 200 ns) set the long wait.

**Fix.** tspc16 is replaced by the converter's own model of its clock input (`iqbuf_gateload`) and
the pump's reference by a pfet diode on ibias. The new oscillator's amplitude loop settles the
frequency within 0.1 MHz about 60 ns after start-up, so each deck waits 70 ns. Bands are read in
Gray order over 2 ns windows, which leaves an error of up to about 4 MHz from the amplitude's
creep, a tenth of a band step. The two decks hold about 350 ns of oscillator time.

The band search has since become a binary search inside one transient (the note on the CPU cost
of the vco bench and the preset), which reads four or five bands after a 40 ns wait.
