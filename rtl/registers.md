# Control logic registers and sequence

The control logic runs on the logic clock, the reference divided by two in a toggle flop
(73.5 to 76.5 MHz). Every count and wait below is in cycles of that clock.

## SPI port

The port is an SPI target in mode 0. sclk, csn and mosi are sampled on the logic clock through
two-flop synchronisers, so sclk must not exceed the logic clock divided by four. A frame is 24
bits, most significant first, while csn is low:

| Bits | Field |
|---|---|
| 23 | 1 reads, 0 writes |
| 22:16 | register address |
| 15:0 | write data, or read data on miso |

A write takes effect on the last rise of sclk. On a read, miso carries the register's value from
the ninth bit on. It changes about three logic cycles after each rise of sclk, so at the highest
sclk it is valid one logic cycle before the next rise. miso is low outside a read.

## Register map

Bits not listed read 0 and ignore writes. Reset values hold after rst_n only; pd leaves every
register as it is.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | 0 | rw | RESTART: a loss of lock restarts band search |
| | | 1 | 1 | rw | IQ_TRIM: run the I/Q trim once after lock |
| | | 2 | 0 | rw | BAND_FORCE: skip band search and use BAND |
| | | 3 | 0 | rw | PUMP_FORCE: write ICP in place of the computed pump code |
| | | 4 | 0 | rw | RTRIM_FORCE: skip the time-constant trim and use RTRIM |
| | | 5 | 0 | rw | IQ_FORCE: skip the I/Q trim and use TRIM |
| | | 15 | 0 | w | RECALIBRATE: writing 1 restarts the sequence from bias release; reads 0 |
| 0x01 | BAND | 3:0 | 8 | rw | band used with BAND_FORCE |
| 0x02 | ICP | 4:0 | 16 | rw | pump code used with PUMP_FORCE, and the code before calibration |
| 0x03 | RTRIM | 4:0 | 16 | rw | rtrim used with RTRIM_FORCE |
| 0x04 | TRIM | 2:0 | 4 | rw | trimd used with IQ_FORCE |
| | | 6:4 | 4 | rw | trimq used with IQ_FORCE |
| 0x05 | WAITS | 7:0 | 12 | rw | SETTLE_WAIT, wait after a band or hold change |
| | | 15:8 | 40 | rw | START_WAIT, wait after vco_en |
| 0x06 | KCODE | 15:0 | 1321 | rw | pump code constant, code = clamp(round(KCODE / D_lock) - 9, 0, 31) |
| 0x07 | RC_TARGET | 7:0 | 85 | rw | largest accepted rccal count |
| 0x08 | IQ_WAIT | 7:0 | 48 | rw | sensor settling wait after a trim code change |
| 0x10 | STATUS | 0 | 0 | r | lock |
| | | 1 | 0 | r | cal_fail |
| | | 2 | 0 | r, w1c | lol, sticky loss of lock; writing 1 clears it |
| | | 3 | 0 | r | time-constant trim done |
| | | 4 | 0 | r | I/Q trim done |
| | | 11:8 | 0 | r | sequencer state (table below) |
| 0x11 | BAND_OUT | 3:0 | 8 | r | band in use |
| | | 12:8 | 0 | r | pump code in use |
| 0x12 | TRIM_OUT | 4:0 | 16 | r | rtrim in use |
| | | 10:8 | 4 | r | trimd in use |
| | | 14:12 | 4 | r | trimq in use |
| 0x13 | KVCO_D | 13:0 | 0 | r | D = count at 1.05 V - count at 0.65 V, 0 if not positive |
| 0x14 | COUNT_LOW | 13:0 | 0 | r | count of the chosen band at 0.65 V |
| 0x15 | COUNT_HIGH | 13:0 | 0 | r | count of the chosen band at 1.05 V |
| 0x16 | RC_COUNT | 7:0 | 0 | r | rccal count of the final rtrim |
| 0x17 | D_LOCK | 15:0 | 0 | r | D_lock, the slope count at the lock level, in quarter counts |
| 0x20 + n | BAND_COUNT n | 13:0 | 0 | r | count of band n at 0.85 V in the last search |
| | | 15 | 0 | r | band n was counted in the last search |

The result registers (0x11 to 0x2F) are cleared by pd and by rst_n, because they belong to the
sequencer.

## Sequencer states

| Code | State | Outputs |
|---|---|---|
| 0 | OFF | everything off, for one cycle after reset or pd |
| 1 | BIAS | bias_pd low; waits for vref_ok |
| 2 | START | vco_en, div_en, buf_en, afe_pd low, hold at 0.85 V, band 8 (or BAND); waits START_WAIT |
| 3 | SETTLE | waits SETTLE_WAIT after a band or hold change |
| 4 | COUNT | one count window |
| 5 | CHOOSE | picks the band, or a bracketing band still to count |
| 6 | DIVIDE | hold at 0.85 V; checks the counts and the reach, computes D_lock and the pump code |
| 7 | WRITE | pump code written, hold at 0.85 V, divider running; waits SETTLE_WAIT and the end of the time-constant trim |
| 8 | RELEASE | hold released; cp_en rises one cycle later |
| 9 | ACQUIRE | loop closed, lock detection; FAIL after 1023 cycles without lock |
| 10 | LOCKED | lock high, watchdog armed, I/Q trim started once |
| 11 | FAIL | cal_fail high, hold at 0.85 V, pump off; entered from DIVIDE or ACQUIRE |
| 12 | BYPASS | oscillator and pump off, byp_sel high, byp_clk running |

## Start-up sequence

Reset is asserted asynchronously and released on the logic clock through a two-flop
synchroniser. With pd and bypass low the sequence is:

1. bias_pd falls three cycles after rst_n rises.
2. vco_en, div_en and buf_en rise and afe_pd falls two to three cycles after vref_ok rises,
   through a synchroniser. The filter is held at 0.85 V and the band is 8.
3. gate rises START_WAIT + 5 cycles after vco_en (45 at reset), for the first count.
4. Band search is a binary search over the 4 band bits from band 8. A band whose count is at
   least 2048 keeps its bit, because frequency falls as the band code rises. The search ends
   on the highest band still at or above the target, or on the band below it when that band's
   count is under a third of the first one's distance from 2048. A bracketing band the search
   did not visit is counted first. The time-constant trim runs beside it.
5. In the chosen band the filter is held at 0.65 V and then at 1.05 V, with a long count at
   each. D is their difference. The hold returns to 0.85 V after the second count.
6. The pump code engine takes the parabola through the three counts of the band and its slope
   at the level where the parabola reaches the target (D_lock, below). The chosen band fails
   when the counts do not rise over both halves, when D is 4096 or more, when the band's count
   is beyond the reach of half the window, when the parabola never reaches the target or when
   D_lock lies outside D / 4 to 4 D. cal_fail is then set and the sequence stops in FAIL with
   lock low.
7. Otherwise the pump code is written with the filter held at 0.85 V and the pump off, and
   the divider runs freely. After SETTLE_WAIT + 1 cycles, and once the time-constant trim
   has ended, the hold is released and cp_en rises one cycle later.
8. lock rises after 32 consecutive clean samples of pwin. When it has not risen 1023 cycles
   (13.4 to 13.9 us) after the loop closed, cal_fail is set and the sequence stops in FAIL,
   with the pump off and the filter held at 0.85 V. RECALIBRATE starts it again.

A count holds gate low for 4 cycles, high for 64 cycles (128 for the two Kvco counts, so
128 and 256 reference cycles), then low for 4 cycles before the divider is read. gate
therefore rises SETTLE_WAIT + 5 cycles after a band or hold change, 17 cycles (222 ns at
76.5 MHz) at reset. The count is 16 x (fb_clk rises in the window) + div_state - 15, because
the rise of gate leaves the divider at state 15 with fb_clk low and the first counted cycle
reads 0. The target is 2048 in a short window.

With the reset values, a search that visits four bands takes about 760 cycles (10.1 us at
75 MHz) from vco_en to lock in a clean loop: 45 to the first count, 86 for each band, 150 for
each Kvco count, about 42 for the pump code, then 35 from cp_en to lock. A further candidate
band adds 86. With rccal timings near RC_TARGET the time-constant trim ends at about the same
time as the Kvco counts.

## Time-constant trim

The trim is a successive approximation over rtrim from the most significant bit. For each
trial code, rc_start is held low for 16 cycles and then raised, and the cycles until the
synchronised rc_trip are counted (two of them are the synchroniser's). A count above
RC_TARGET clears the trial bit. A count reaching 255 is taken as too long. After bit 0 the
final code is timed once more and that count is kept in RC_COUNT.

The sensor trips 4.0 ln 3 = 4.39 times R C1 after rc_start rises, whatever the supply. The design
point's 84 logic cycles put that trip at about 1.1 us (tau2 of 0.25 us) at 75 MHz, where one count
is 1.2 % of the timing and a trim step is 2.39 % of R. This count starts one edge later and ends
two edges later than the trip itself, so RC_TARGET resets to 85.

## Pump code

In counts of 256 reference cycles, L and H are the counts at 0.65 and 1.05 V and M is twice
the band's count at 0.85 V. With x = (v - 0.85 V) / 0.2 V the parabola through them is
M + x D / 2 + x^2 C / 2, with D = H - L and C = H + L - 2 M. Where it reaches the target
(E = 4096 - M above M) its slope over 0.4 V is

    D_lock = sqrt(D^2 + 8 C E)

which is the oscillator's gain where the loop will lock, in the units of D. The code is
clamp(round(KCODE / D_lock) - 9, 0, 31). The engine forms D^2 and C E by shift and add over 13
cycles, the root over 16 cycles to a quarter count and the quotient over 7, so the code is
ready about 42 cycles after the second Kvco count. KCODE 1321 comes from the design point at
ss, where D_lock is about 50 for 147 MHz/V and the code is 17. The pump reference is trimmed
with the filter's R, so Icp R, and with it the code for a given D_lock, holds at every trim
code.

The reach of half the 0.40 to 1.30 V window is taken at x = 2.25. Towards the end where the
curve flattens (C of the opposite sign to E) it is the parabola's value there,
9 D / 8 - 81 |C| / 32. Towards the end where it steepens the parabola overshoots the real
curve, so the straight 9 D / 8 is kept. The band fails when |E| exceeds that reach.

Each count is within one count of its true value, because a window starts and ends at any
phase of the oscillator. The band's 0.85 V count is a short one, so M carries up to two counts
of error and C up to six, about 1.7 counts rms. D_lock moves by 2 x times that error, so a lock
level 0.2 V from the middle hold (x = 1) sees about 3.5 counts rms in fifty.

## Lock and loss of lock

pwin is held high by the PFD from a window violation until pwin_clr. It is sampled every
cycle through a synchroniser. A high sample is dirty and raises pwin_clr for one cycle, and
the two samples after a clear are skipped because the synchroniser still holds the old flag.
Lock needs 32 consecutive clean samples (64 reference cycles). In lock, 4 dirty samples in
any 16 drop lock and set lol. With RESTART set the sequence returns to band search from band
8, otherwise to ACQUIRE with the band and pump code kept. Every entry to ACQUIRE starts the
1023-cycle lock wait again, so a loop that does not recover ends in FAIL with lol set.

The watchdog is clocked by fb_clk and armed in LOCKED. The logic clock toggles a heartbeat
every 2 cycles. When 64 fb_clk cycles pass without a heartbeat, lock is forced low and lol high
at once, without the logic clock. When the reference returns, the flag stays set for four more
heartbeats, so the sequencer records the loss in lol and leaves LOCKED.

## I/Q trim

The trim runs once after the first lock when IQ_TRIM is set and IQ_FORCE is clear. It
searches trimd and then trimq, each MSB first from code 4. Each trial code is followed by
IQ_WAIT cycles for the sensor to settle and then 4 decision pairs. A decision takes 8 cycles:
iq_swap changes, iq_sample is high for one cycle 4 cycles later, and the decision is read 2
cycles after iq_sample rises. While iq_swap is high the comparator's inputs are swapped, so
that decision is read inverted and the comparator's offset cancels over a pair. When more
than 4 of the 8 corrected decisions say the duty is above 50 % (or the quadrature is late),
the trial bit is cleared, because a larger trimd lengthens the high phase of I and a larger
trimq delays Q against I (iqdiv's trim sinks). iq_sense_en is high only during the trim.

## Modes

| Mode | Pins | Behaviour |
|---|---|---|
| Run | pd low, bypass low | the start-up sequence, then lock monitoring |
| Power-down | pd high | sequencer, calibration, lock detector and watchdog held in reset at once; bias_pd, afe_pd and pwin_clr high, every enable, gate, hold and rc_start low, band 8, rtrim 16, trim codes 4; registers kept and reachable over SPI while the reference runs |
| Bypass | bypass high | BYPASS from any state within three cycles; bias on, oscillator, PFD and pump off, div_en and buf_en high, byp_sel high, byp_clk at reference / 2 with 50 % duty, loss of lock masked |

Leaving power-down or bypass, or writing RECALIBRATE, restarts the sequence at BIAS and every
calibration engine is stopped on the way, so a change during band search or lock detection
restarts cleanly. The time-constant trim runs again on every restart, and the I/Q trim after
the next lock.
