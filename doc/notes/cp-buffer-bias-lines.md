# Pump: dummy buffer on the shared cascode lines

With the folded-cascode dummy buffer biased from the new cascode lines, vdum missed vctrl by +65
mV at 0.40 V and -40 mV at 1.30 V at tt, and by up to -92 mV at ss.

Those lines are set for short, dense regular-Vt cascodes. Short cascodes in the buffer gave it
little gain, and long ones at the same gate voltage pulled the folding nodes to 1.76 V at tt,
which left the folding sources with 40 mV across them.

The buffer now has bias lines of its own: a long-channel self-biased PMOS reference fed by an
NMOS copy of Iref, and a long-channel NMOS reference fed by a PMOS copy. Its folding sources and
sinks then sit at 0.2 V again, as in the first pump.
