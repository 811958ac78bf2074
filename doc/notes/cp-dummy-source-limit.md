# Pump: dummy node during a one-sided pulse

While the up current is steered to vctrl, the down current still drains the dummy node, and the
buffer's output source gives only about 0.2 mA. With the up current held on vctrl in DC at code
31 (1.17 mA at tt with a 26 uA reference), vdum fell to 0.04 V and the down cascode and dump
cascode left saturation. In a transient the first 2 pF dummy capacitor let vdum sag by 70 mV
during a 600 ps lead at code 14, and ndn followed it.

Only the output source limits this case. The NMOS output device sinks the opposite case (down on
vctrl, up into vdum) with a wide margin.

We doubled the dummy capacitor to 4 pF and the Miller capacitor to 2 pF. The longest pulse of
the testbench at code 31 (about 0.9 mA for 750 ps) then moves vdum by under 0.2 V, which the
source restores in about 3.5 ns, well inside a reference cycle. A pulse much longer than a
nanosecond still collapses vdum. That happens only far from lock, where the charge error does
not matter, but the cycles that follow must wait for the down side to recover. A class-AB output
stage would remove the limit.
