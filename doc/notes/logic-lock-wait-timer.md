# Logic: a lock wait without an end

The sequencer waited in ACQUIRE until 32 clean samples of pwin, with no limit. A loop that never
finds a clean window (a pump code far off, a target beyond reach after drift, a broken loop)
left lock, lol and cal_fail all low, so the system could not tell it from a slow lock.

**Fix.** Every entry to ACQUIRE starts a wait of 1023 logic cycles (13.4 to 13.9 us). When it
runs out without lock the sequence stops in FAIL: cal_fail high, the pump off and the filter held
at 0.85 V. A restart was the other choice, but it repeats the same band search and pump code on
the same loop, so a lasting fault would cycle for ever with every flag low. cal_fail tells the
system, which can write RECALIBRATE. After a loss of lock with restart off, the relock wait has
the same limit, so a loop that does not recover ends in FAIL with lol set.

The logic bench's case of a loop that never settles moves the feedback edge by 1.15 phase windows
either way on alternate cycles from reset. Calibration passes, the loop closes, every window is
dirty, and cal_fail rises 1023 logic cycles (13.66 us at 150 MHz) after cp_en at tt, ss and ff,
with lock never high.

Run: `signoff sim signoff/clavenn.toml logic --corner tt` at 4b3be34, model with the real logic.
