# Power-down deck: operating point of the whole top level

The first pdcur deck at ss stopped on "out of range for cosh" in the oscillator's varactor, an
ngspice error that voids the run, although the currents it then printed were sound.

In power-down vctrl floats: the pump and the filter's switches are off and only leakage of nA
defines it. From the zero guess Newton did not converge, and gmin stepping passed through points
where the varactor's charge expression overflowed. A nodeset on vctrl and the varactors' inner
nodes did not help. Direct Newton with 200 iterations then converged, but at ss to an oscillator
current of 82 uA, a false root of the kit's xhigh_po fit in the mid-supply divider (the note on
band 8 at ss and 125 C). With a nodeset of vmid at half the supply it found the 29 uA root, but
the same deck with each block on its own supply again failed.

The deck now holds vctrl at 17/36 of the supply by `.ic` for the operating point only. Gmin
stepping may still run, and completes without the error at every corner. The vmid nodeset went
once the divider got its enable: in power-down vmid is now held at vdd and the false root is gone
(0.94 uA from the oscillator at ss, with or without the nodeset).

In a part vctrl keeps whatever level the loop left for far longer than this run, and the
current does not depend on it at the nA level. The transient that follows releases it.

We also tried source stepping alone (no gmin stepping): it avoided the error in the deck but not in
the split by block, and cost 3 s more.

Runs, at commits 57eef69 and 6bcebb5, schematic: `signoff sim signoff/clavenn.toml pdcur --corner C
--out build/runs/pdown_pdcur_C` for C in tt, ss and ff, and `python3 benches/pdcur_blocks.py` on
each run's deck.
