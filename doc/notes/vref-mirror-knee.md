# Reference: vout follows the supply through the mirror knee

With mirror units of pfet_01v8_lvt 4 um by 2 um at 10 uA, vout moved -10 mV at tt and -18 mV
at ss for the supply 90 mV low, while iout moved under 0.1 %.

**Cause.** The vout unit has only vdd less vout across it (0.47 V at ss with the supply
90 mV low), and at that Vsd its current fell about 2.5 % per 100 mV. The core units, at vdd less
Vbe, were in saturation and did not follow. iout sits near the core's Vsd and was not affected.

**Fix.**
- Units of 32 um by 4 um at 7.5 uA, in weak inversion, which are past the knee at 0.47 V.
- A drop resistor of 66 kohm in each core branch, so the core drains sit near vout at tt and
  every unit's current changes alike with the supply.
- Units of 32 um by 8 um were tried first. They doubled the core gate area, and with the OTA's
  5 uA tail start-up took 1.4 to 2.6 us.

Now vout moves 1.35 mV at ss for the supply 90 mV low (`signoff sim signoff/clavenn.toml vref --corner ss` at commit 370c855).
