# Typical lock run: 500 ns is too short with the trimmed time constant

The typical lock run was cut to 500 ns after its 540 ps start, from 660 ns, to keep the lock bench
under 45 CPU minutes. Before the time-constant trim the run read 14.5 ps over its last ten cycles
at 500 ns. With tau2 trimmed from 0.193 us to 0.25 us at tt (rtrim 13), and the pump code from the
trimmed design point (15 in band 10), the same run read 27.7 ps against the row's 30 ps, with the
last error at -18.0 ps and the period still 1.29 ps off.

**Cause.** The trim holds r at 4 but stretches tau2 at tt by 1.3 times, so the natural frequency
falls from about 9.1 to 8 Mrad/s and the loop settles more slowly than the untrimmed one did.

**Fix.** The run goes on to 620 ns. At the 3.2 CPU seconds per simulated ns of that run the 120 ns
more cost about 6.5 minutes, about 40 with the preset.

Run: `signoff sim signoff/clavenn.toml lock --corner tt` at commit c13ed2b (schematic, before the
oscillator's start-up changes): start 540.04 ps, phase 27.75 ps, period 1.29 ps, 1847 CPU seconds
for the loop and 232 for the preset.
