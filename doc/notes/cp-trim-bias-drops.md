# Pump: self-bias drops under the time-constant trim

The trim raises the filter's R and the pump reference's R together, by up to 1.74 times at ff
(code 31), so the reference current falls as much. The pump's self-bias resistors (xrsp, xrsn
and the dummy buffer's xbrr1, xbrr2) are high_po and were not on the trim, so every drop that the
reference current sets across them fell with it. In the pump at 0.85 V and ff, with the netlist
of commit f89b03e, the drop across the PMOS reference source went from 0.245 V at code 0 to
0.170 V at code 31, and the NMOS source's from 0.291 V to 0.135 V, where a 0.13 V drop had
already given 1.6 % of up and down mismatch (the note on the pump's source headroom).

Each of the four resistors now carries the filter's three upper trim segments (rtrim2 to rtrim4,
16, 8 and 4 steps of 2.39 %) in high_po_1p41, each bypassed by a transmission gate, so Iref R
follows the trim to within three steps (7 %). At ff and code 31 the drops are 0.251 V (PMOS) and
0.285 V (NMOS), and at ss and code 0 0.205 and 0.230 V. The gates (4 um NMOS, 8 um PMOS) add
their on-resistance at low codes, about a quarter more drop at code 0, which is headroom the
sources can spare.

The pump rows at each corner's trim code, with the offset read at codes 13 and 17 (the codes that
calibration picks in the 4.8 GHz band):

| Row (limit) | tt, code 13 | ss, code 0 | ff, code 31 |
|---|---|---|---|
| pump_offset (at most 10 ps) | 7.7 | 9.7 | 6.9 |
| pump_code_settle (at most 300 ns) | 58 | 91 | 62 |
| pump_dummy_error (at most 1 mV) | 0.009 | 0.009 | 0.008 |
| pump_charge_gain (at least 0.95) | 0.956 | 0.951 | 0.949, missed |
| small-signal gain, codes 13 and 17 | 1.10 | 1.16 | 1.05 |

The charge gain is still worst at code 31 and 600 ps. Before the segments, with the pump netlist of f89b03e
(untrimmed self-bias resistors) and the offset codes of 17 and 26, ff read 0.951, so the larger drops at code 31 cost about
0.002 there.

Runs: a DC deck of bias and pump at codes 0 and 31 built from the `pump` bench's netlists at
f89b03e and f6426ee, and `signoff sim signoff/clavenn.toml pump --corner tt|ss|ff` at d72eb13.
