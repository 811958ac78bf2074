# Filter: hold ladder current while released and in power-down

With the hold released, and so in power-down, where the logic releases it, the filter drew
9.07 uA at ss (125 C), 0.80 uA at tt and 0.11 uA at ff. That was a fifth of the 50 uA that the
whole IP may draw in power-down.

The ladder had only its foot switch, so while released it floated up to vdd and every tap sat at
vdd. The tap-select PMOS (lvt, 128 um each) then had the full supply across them at zero gate drive
and leaked from the taps into vholdp, which is parked at ground. The lvt devices are needed for the
hold settling at ss and -40 C (the note on hold settling), and the filter has no power-down input.

The ladder now has a head switch as well (PMOS, 1200 um, driven from the foot's gate), so both of
its ends open whenever the hold code is 00. The taps float between off devices with reverse gate
bias on both sides and the block draws 0.25 uA at ss. No port was added, because the released code
is the power-down state. An earlier head switch of about 300 ohm had pulled the held levels low
(the note on the ladder's end switches). This one is three times the foot's width, a few ohm, and
its drop nearly cancels the foot's, so the held levels moved toward their targets. The switches
that face vctrl still have their middle nodes parked at the far rails, so the released leakage and
R and C1 are unchanged.

| Corner | Filter released (uA), before | after | lpf_hold_level (mV), before | after | lpf_hold_settle (ns) | calibration_hold_level (mV), before | after |
|---|---|---|---|---|---|---|---|
| tt | 0.796 | 0.005 | 2.391 | 1.556 | 84.48 | 2.391 | 1.556 |
| ss | 9.073 | 0.246 | 2.859 | 1.154 | 121.3 | 2.860 | 1.155 |
| ff | 0.112 | 0.001 | 1.629 | 2.146 | 57.31 | 1.631 | 2.146 |

lpf_leak reads 2.7e-5, 6.3e-3 and 3.4e-5 mV/us at tt, ss and ff as before, r_kohm and c1_pf are
unchanged (5.382 and 35.93 at tt), and rccal_tau2 reads 1.061, 0.2454 and 0.0117 % as in the last
sign-off run.

Runs, at commit 57eef69, schematic: `signoff sim signoff/clavenn.toml lpf --corner C --out
build/runs/pdown_lpf_C`, the same for `hold` and `rccal`, for C in tt, ss and ff. The filter's
current is from `python3 benches/pdcur_blocks.py build/runs/pdown_pdcur_C/spec/pdcur/C/run.sp` after
`signoff sim signoff/clavenn.toml pdcur --corner C --out build/runs/pdown_pdcur_C`. The "before"
figures are the same runs with ip/lpf.sp and ip/refbuf.sp of a90a482, and the hold levels before
are those of the sign-off run of 9ea54ff. The `hold` bench with the bandgap in the bias block
(commit 6bcebb5) reads the same 1.556, 1.155 and 2.146 mV, and the filter draws the same in the
pdcur runs of that commit.
