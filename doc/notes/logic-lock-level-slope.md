# Pump code from the tuning curve's slope at the lock level

Calibration took the oscillator's gain as D, the count difference of the 0.65 and 1.05 V holds,
and wrote the pump code round(KCODE / D) - 9. The tuning curve bends, and the other way at ss
and ff, so that average is not the gain where the loop locks. On the `vco` bench's ss curve of
band 7 (4.7365, 4.7753, 4.8021, 4.8202 and 4.8300 GHz at 0.40 to 1.30 V) the local gain at the
0.62 V end of the band rule is about 1.36 times D, and at the 0.95 V end about 0.81 times. At ff
the ratios run the other way, 0.57 to 1.03. The loop's r followed, 2.3 to 5.5 against 3.6 to 4.4.

**Cause.** A straight line through two points of a bent curve, read at any level but its
middle.

**Fix.** The logic now uses the three counts it already has: L and H at 0.65 and 1.05 V over 256
reference cycles and the band search's count at 0.85 V over 128, doubled (M). The parabola
through them, M + x D / 2 + x^2 C / 2 with x in steps of 0.2 V and C = H + L - 2 M, has slope
sqrt((D/2)^2 + 2 C E) per step where it reaches the target, E = 4096 - M above M. So

    D_lock = sqrt(D^2 + 8 C E)

is the gain at the level the parabola predicts for the lock, in the units of D, with no lock
level to solve for. The pump code is round(KCODE / D_lock) - 9. A sequential engine forms D^2
and C E by shift and add, takes the root to a quarter count and divides, in about 42 logic
cycles. Counts that do not rise over both halves, a parabola that never reaches the target, or a
D_lock outside D / 4 to 4 D set cal_fail. The reach check takes the parabola's value at the
window's edge towards the end where the curve flattens and the straight D towards the end where
it steepens, the smaller of the two in each direction. KCODE is unchanged at 1319, because the
design point always took the vco bench's local slope at 0.85 V; what changed is the logic's D.

On the present case files, whose 0.65 and 1.05 V points are copied from one band's shape, the
written code moves by up to 9 (ss, band 7, lock at 0.663 V: D 44, D_lock 35.00, code 29 where D
alone gives 21):

| Corner | Case | D | D_lock | Code |
|---|---|---|---|---|
| tt | band 9 forced, lock at 0.62 V | 56 | 60.50 | 13 |
| tt | band 9 forced, lock at 0.95 V | 55 | 56.00 | 15 |
| ss | 153 MHz, band 5 | 47 | 41.00 | 23 |
| ss | 3 counts towards band 8, band 7 | 44 | 35.00 | 29 |
| ff | band 10 forced, lock at 0.62 V | 60 | 50.00 | 17 |
| ff | band 10 forced, lock at 0.95 V | 58 | 59.00 | 13 |

The 0.85 V count is a short one. Each count lies within one count of its true value, so C
carries about 1.7 counts rms and D_lock about 2 x times that, 3.5 counts rms in fifty at a lock
0.2 V from the middle hold. A long count at 0.85 V in the chosen band would halve that, for
about 1.8 us of lock time at ss.

Run: `signoff sim signoff/clavenn.toml logic --corner tt` at 3c97d86 (the bench runs all three
case files), model with the real logic.
