# Pump: charge gain near lock

Near lock both PFD outputs carry pulses of about the reset width (110 to 130 ps at ff). The net
charge of refbuf, PFD and pump into the filter grew faster than Icp times the skew there: the
slope over 30 ps either side of zero net charge was 1.3 to 1.6 times Icp at ff and 1.16 to 1.29
at ss, and it fell back to about 1.0 beyond 40 to 60 ps of skew. The loop gain near lock was
therefore up to 1.6 times the design value, which raised the bandwidth at ff and 125 C.

## Cause

Every stage between the flip-flop's q and a switch gate was still settling when the trailing edge
of a reset-length pulse arrived. A wider pulse settles further, so its trailing edge is delayed
more and the output pulse widens by more than the input. We read the pulse widths at half supply
along the chain (ff, 125 C, code 14) for skews from -30 to +30 ps.

- q of both flip-flops: the width difference follows the skew at 1.00.
- up and dn at the PFD outputs: 1.16. The output stage (P 2 um, N 1 um) did not reach the rail
  within the pulse.
- Steering gates: the vctrl-side gate pulses widened by 1.3 to 1.5 times the change of their input
  pulse. The drivers were make-before-break with a weak off-going last stage,
  and the dummy-side path went through a nor with a series PMOS, so gupd never crossed half supply
  in a coincident cycle and gdnd crossed for only 75 ps. The dummy switch stayed partly on, and
  its share of the current fell as the pulse widened.

In a stand-alone deck the pump was driven by PWL pulses through 200 ohm (30 ps edges). With its
gates driven by behavioural sources that follow up and dn (both gates of a pair crossing
together), it gave a slope of 0.9 to 1.0 near zero. With the original drivers and 200 ps pulses it
also gave 1.0. The switches and the dummy side are therefore not the
cause, and the drive chain is.

## Attempts

All slopes below are from stand-alone decks built with the pump bench's own chain decks (one
chain, code 14, vctrl 0.85 V, rtrim 31 at ff, 13 at tt, 0 at ss), schematic with wire loads, not
kept. "Slope" is the fit over 30 ps either side of zero net charge, skew read at the PFD inputs.

1. Balanced last stages. The original topology with the last stages balanced and stronger (P 24,
   N 12 um on the PMOS pair). gupd still crossed 40 ps after gupv and reached only 1.43 V. The
   slope at ff and 125 C was 1.58 (original 1.52), and the offset moved by -12 ps.
2. Skewed middle stage. Fast balanced last stages (P 30, N 12 um), a nor twice as wide, and the
   make-before-break set by a weak device in the middle stage. Slopes 1.31 (ff, 125 C), 1.21 (ff,
   -40 C), 1.19 (tt), 1.20 (ss, 125 C), 1.10 (ss, -40 C). The weak device's delay moves with the
   corner, so the offset at code 14 spread from +13 ps (ff, -40 C) to -10 ps (ss, 125 C). Every width of
   the compensation devices and of the skewed stage that we tried moved the slow corner more than
   the fast one, so the spread stayed above 17 ps.
3. Split from one node. One nand, then an inverter and an always-on pass gate as in the PFD's
   output pair, then two equal last stages. The nand could not drive the split and the last
   stages, so the gates never finished their swing (offset near -130 ps at ff). Dropped.

## Final trial (not adopted)

- Each steering pair is driven from one complementary input pair in two stages: the true input
  through a nand with en and an inverter to the gate that is high during the pulse, the complement
  through a nor with enb and an inverter to the gate that is low. Both paths have the same depth
  and balanced edges, and the en devices are twice the width of the signal devices in series. Both
  gates of a pair now cross together near half supply and reach the rails inside the reset pulse.
- The PFD's output pair is sized up so it drives the larger nand and nor inputs: split inverter
  x1.5, pass gate and complement inverter x2, output inverters x3. A larger split inverter alone
  brought the PFD outputs' slope from 1.16 to 1.11 at ff and 125 C. Larger output stages without
  it made the slope worse (1.25 to 1.27), because the split node then settled more slowly.
- Charge compensation: the PMOS pair keeps 14 units, the NMOS pair goes from 3 to 2 units. Wider
  PMOS units (22) centred the offset at 0.85 V but drove the 1.30 V end past -14 ps at ff.

Slope after the fix, same decks on the tree of commit b6c8602. The last column is the original
netlist, at ff and 125 C from the same decks, elsewhere from an earlier run of the same measure.

| Corner | Temperature | Code 14 | Code 22 | Before (code 14) |
|---|---|---|---|---|
| tt | 27 C | 1.005 | 0.993 | 1.32 |
| ss | -40 C | 0.998 | 1.006 | 1.16 |
| ss | 125 C | 0.876 | 0.892 | 1.29 |
| ff | -40 C | 1.167 | 1.137 | 1.30 to 1.46 |
| ff | 125 C | 1.172 | 1.143 | 1.52 |

The change from -40 to 125 C is now -0.12 at ss and under 0.01 at ff (before +0.13 and +0.2).
At ff the slope is still 0.04 to 0.07 above 1.10, and at ss and 125 C 0.06 below 0.95. The size
of the PFD's split inverter moves the two ends in opposite directions (three times the original
width gave 1.07 at ff and 125 C but 0.83 at ss and 125 C), so the remaining error is the spread of
the PFD's own pulse shape over the corners.

## Long-pulse charge gain

The old excess added about 14 ps times Icp to every lead beyond 40 ps, which held the charge gain
at 600 ps up by about 2 %. Without it, pump_charge_gain reads the pump's loss during long pulses
alone. That loss comes from the shared PMOS cascode's drain resistance while vctrl ramps (the
note on the second pump attempt): at ff and 125 C, code 14, a 1 ns lead, the up switch delivered 290 to
320 uA against 408 uA static. Two trials at ff did not move it: doubling the dummy buffer's
output stage (0.910 against 0.916, 157 uA more supply) and halving the PMOS switches (0.920).

| Row (bench, tree of commit b6c8602) | Limit | tt | ss | ff |
|---|---|---|---|---|
| pump_charge_gain | at least 0.95 | 0.911 | 0.901 | 0.910 |
| pump_offset | at most 10 ps | 7.53 | 9.67 | 7.89 |
| pump_code_settle | at most 300 ns | 57.3 | 85.8 | 59.6 |
| pump_dummy_error | at most 1 mV | 0.0092 | 0.0090 | 0.0084 |

pump_charge_gain is missed at every corner, mostly at 600 ps and code 31. It needs a pump whose
current holds while vctrl moves within a pulse, for example a regulated or longer cascode, which
this change does not attempt.

The slope table and the rows above were read with the split inverter at twice the original width.
At that width pfd_reset read 201.3 ps at ss (at most 200), so the split inverter is 1.5 times the
original in the netlist: pfd_reset then reads 188.8 ps at ss, and pump_offset at ss reads 10.74 ps
(at most 10). The compensation has not been retuned for it, and the slopes were not rerun.

## Status

The final trial is not in `ip/`: it fails pump_charge_gain at every corner, leaves ss and 125 C
below 0.95 and ff above 1.10, and the gap between those two corners (0.88 against 1.17) is wider
than the one it removes, so the design point at ss would put ff further over 5 MHz. The pump and
PFD stay as they were, and the pump bench now reads the excess (small_gain_max).
