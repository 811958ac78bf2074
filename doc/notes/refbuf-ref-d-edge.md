# Slow ref_d edge with the PFD and wire as load

The first buffer drove ref_d from a NAND of ref_clk and the inverted pd through one inverter
with a 3 um pfet. Once the testbench loaded ref_d with the PFD itself and the 8 fF of wire that
the top level puts on it, the rising edge took 68.6 ps (10 to 90 %) at tt, against the 60 ps
the PFD's clock input allows.

The NAND's series nfets gave the driver a slow input edge, and the driver's edge followed it. A
larger single driver would have slowed the NAND further.

ref_d now comes through three inverters after the NAND, each skewed toward the devices that
make the rising edge of ref_d, with a 9 um pfet last. The falling edge, which the PFD ignores,
is left slower.

| Corner | Rise (ps) | Delay, rising (ps) | Run |
|---|---|---|---|
| tt | 29.2 | 109.5 | refbuf_tt2 |
| ss | 35.4 | 142.2 | refbuf_ss |
| ff | 24.6 | 88.1 | refbuf_ff |

The rising delay grew by about 33 ps at tt. It only shifts the static phase between the
reference and the outputs.
