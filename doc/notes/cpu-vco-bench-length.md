# CPU time of the oscillator bench: 930 ns a corner

The `vco` bench simulated 1000 ns a corner at 4 ps steps: the band sweep (40 ns of start-up, then
16 bands of three 14 ns points, 714 ns) and the three step-response runs (86, 86 and 114 ns, each
with 60 ns before the vctrl step). Its cost follows the simulated time, so we measured how soon
each reading settles and cut the waits that were longer than that.

| Item | Before | After |
|---|---|---|
| Start-up before the first point (tstart) | 40 ns | 30 ns |
| Point length, reading delay (tpoint, tsettle) | 14 ns, 10 ns | unchanged |
| Wait before the vctrl step (tstep) | 60 ns | 40 ns |
| Held runs, stepped run (tcurve, tcurve + 2 tpoint) | 86 ns, 114 ns | 66 ns, 94 ns |
| Sweep run | 714 ns | 704 ns |
| Whole bench | 1000 ns | 930 ns |

The 4 ps step stays (50 steps a cycle for frequency). The sweep still ends 2 ns after the whole
bank turns off (band 15 to 0), as the stress check had it before.

## Settling of the sweep's readings

A copy of the bench's sweep with 24 ns points, its waveform written (tt, the tree of 0f67b46, deck
not kept), gives each point's frequency over 12 cycles from a delay after its change, against the
reading at 20 ns.

| Delay (ns) | 4 | 6 | 8 | 10 | 12 | 14 | 18 |
|---|---|---|---|---|---|---|---|
| After a vctrl step of 0.45 V, worst (MHz) | 5.37 | 2.62 | 1.58 | 1.01 | 0.61 | 0.38 | 0.09 |
| After a band change, worst (MHz) | 8.36 | 4.73 | 3.19 | 1.48 | 0.54 | 0.09 | 0.04 |

After a vctrl step the frequency settles with a time constant of about 4 ns. A band change settles
within a few ns except at the carries, where many bits turn off together and the mid-supply node
dips (0.905 to 0.744 V into band 8) and recovers over some 55 ns. The worst is the carry into bit
3 (band 8, 1.48 MHz at 10 ns). The later points of that band, read during the recovery, settle
like any other vctrl step, so the recovery itself moves the frequency by less than 0.1 MHz a point.

The readings at 10 ns are already off by up to 1.5 MHz, about 5 % of the band step, and the error
in the band step at 0.85 V is about twice that of one reading, because even bands reach 0.85 V from
below and odd bands from above. By the table, a reading at 6 ns would move the band step by about 4.6 MHz, so the
points keep their length. The reading and its swing window (3.5 ns) end 0.5 ns before the next
change, which leaves nothing worth cutting.

## Start-up

Copies of the sweep's first 75 ns at every corner (tree of 0f67b46, band 0 at 0.40 V, decks not
kept) show the frequency within 0.05 MHz of its 50 ns value from 28 ns at tt, 26 ns at ss and
30 ns at ff (0.49 MHz high at 20 ns at ff). The swing read over 3.5 ns scatters by up to 13 mV at
ff from 28 ns on, as it does at 50 ns. The first point is now read at 40 ns.

## Step-response runs

The three runs share their history up to the step, so the start-up drift cancels in Kvco and in
the step ratio. The vctrl load is read from the stepped run alone, from the charge averaged over
10 to 1 ns before the step and 15 to 25 ns after it, so the start-up must be over before the first
window. Step-only copies of the bench's three runs (the tree of 0f67b46, decks not kept):

| Corner, tstep | Kvco (MHz/V) | Step ratio | vctrl load (pF) | Curve at 0.65 / 1.05 V (GHz) |
|---|---|---|---|---|
| tt, 60 ns | 158.031 | 0.9788 | 0.4381 | 4.76043 / 4.82083 |
| tt, 40 ns | 158.031 | 0.9788 | 0.4377 | 4.76041 / 4.82085 |
| tt, 30 ns | 158.032 | 0.9788 | 0.4387 | 4.76043 / 4.82088 |
| tt, 20 ns | 158.030 | 0.9788 | 0.5205 | 4.76043 / 4.82088 |
| ss, 60 ns | 116.453 | 0.9732 | 0.3563 | 4.77412 / 4.81831 |
| ss, 40 ns | 116.573 | 0.9722 | 0.3564 | 4.77412 / 4.81825 |
| ss, 35 ns | 116.453 | 0.9732 | 0.3645 | 4.77412 / 4.81825 |
| ff, 60 ns | 158.364 | 0.9765 | 0.5235 | 4.77259 / 4.83189 |
| ff, 35 ns | 158.364 | 0.9765 | 0.5200 | 4.77255 / 4.83177 |

Kvco and the step ratio hold down to 20 ns. The vctrl load does not: at ss it reads 2.3 % high
with the step at 35 ns, so the step is at 40 ns. The Kvco and ratio at ss and 40 ns differ by one
reading's scatter (about 2.4 kHz), which is also what a rerun of the same deck gives.

## Results

Before is commit 0f67b46 (`signoff sim signoff/clavenn.toml vco --corner C`, schematic). After is
the same command at commit f4fe441.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| range_low (GHz) | 4.5179 | 4.5179 | 4.4855 | 4.4855 | 4.5549 | 4.5551 |
| range_high (GHz) | 5.0788 | 5.0788 | 5.0998 | 5.0998 | 5.0293 | 5.0293 |
| band_overlap (MHz) | 85.02 | 84.84 | 50.36 | 50.53 | 81.40 | 81.40 |
| vco_band_step (MHz) | 32.36 | 32.37 | 39.02 | 39.02 | 27.00 | 27.14 |
| vco_kvco (MHz/V) | 158.15 | 158.15 | 116.45 | 116.69 | 158.36 | 158.36 |
| vco_kvco_step | 0.9788 | 0.9788 | 0.9732 | 0.9722 | 0.9765 | 0.9757 |
| vco_swing (V) | 0.7031 | 0.6976 | 0.5755 | 0.5784 | 0.7595 | 0.7600 |
| Largest swing (V) | 0.7715 | 0.7655 | 0.7366 | 0.7380 | 0.8043 | 0.8052 |
| vco_overstress (V) | -0.1086 | -0.1110 | -0.2049 | -0.2063 | -0.0126 | -0.0135 |
| Worst device | xband0_gp vds | same | xband0_sw vgs | same | xband0_gp vds | same |
| vctrl load (pF) | 0.4381 | 0.4385 | 0.3564 | 0.3588 | 0.5233 | 0.5208 |
| Kvco band | 7 | 7 | 7 | 7 | 6 | 6 |
| Curve at 0.40 / 0.85 / 1.30 V (GHz) | 4.72813 / 4.79080 / 4.85299 | 4.72813 / 4.79080 / 4.85280 | 4.73653 / 4.80038 / 4.82878 | 4.73653 / 4.80019 / 4.82859 | 4.75530 / 4.79827 / 4.87211 | 4.75549 / 4.79827 / 4.87231 |
| Curve at 0.65 / 1.05 V (GHz) | 4.76043 / 4.82083 | 4.76043 / 4.82085 | 4.77409 / 4.81812 | 4.77409 / 4.81823 | 4.77253 / 4.83170 | 4.77253 / 4.83168 |
| Supply, worst / Kvco band (mA) | 6.302 / 5.986 | 6.297 / 6.001 | 6.043 / 5.613 | 6.049 / 5.615 | 6.523 / 6.247 | 6.523 / 6.249 |
| Power-down (uA) | 0.0755 | 0.0755 | 0.9675 | 0.9675 | 0.00606 | 0.00606 |

Every row is met at every corner. Each of the 48 sweep frequencies moved by at most 0.21 MHz,
what a rerun of the same deck gives. The swing readings scatter by up to 27 mV a point at tt
(5 mV at ss and ff) because the amplitude loop still rings when they are read, and the 10 ns
shift moves the phase of that ringing. Kvco and the step ratio at ss and ff moved by one
reading's scatter, the same as in the step-only copies, and the vctrl load by 0.7 % at ss and
0.5 % at ff.

## CPU time

User plus system seconds of the whole call, from `/usr/bin/time -v`, three runs at a time on this
shared machine.

| Corner | Before (s) | After (s) |
|---|---|---|
| tt | 645.6 | 564.7 |
| ss | 667.0 | 550.2 |
| ff | 653.3 | 562.3 |

The saving, 80 to 117 s a corner (about 5 CPU minutes a sign-off run), is more than the 7 % cut in
simulated time. The machine was shared with other work in both sets of runs, so part of that
difference is load.
