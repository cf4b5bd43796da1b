# noise1: the reference chain reaches the input unfiltered

**Seen.** noise1 (tt, 70 C, schematic) read 43.9 uVrms against the specification's 25, the reference giving
40.0 uV (the nb1 mirror PMOS 22.4 uV, the nb1 pseudo-resistor itself 18.8 uV, the degeneration resistors).
At ss_1v08_0c 46.3 and at ff_1v32_70c 41.4 (scratch configuration of the same deck).

**Cause.** The plan's 5 Hz filter on the DAC gate lines cannot be built: the kit's gate leakage (0.1 to 7 nA
a line) across a GOhm resistor moves the line by volts (reference-first-cut.md). A filter that leakage
can't upset needs R <= 1 mV / I_leak and a corner <= 2 Hz: 8 nF to 0.56 uF, 5 to 370 mm2 of MIM. A series
resistor whose corner lies above the band only adds its own thermal noise.

**Fix (partial).** The nb1 pseudo-resistor removed (the replica's own impedance and the 5 pF MIM are the
line's filter); the nb1 replica at 3.7 uA instead of 1.2; the PMOS mirrors at L = 4 um with 0.35 V of
degeneration; the current paid for by halving the cascode-bias, monitor, vcm and amplifier-bias branches.
noise1 then read 28.25 uVrms at tt (reference 21.6 uV), 29.6 at ss_1v08_0c, 26.8 at ff_1v32_70c (schematic,
scratch configuration). Everything but the reference adds to 18.2 uV (Rin 8.8, OTA1 13.6, DAC1 tail 8.5,
DAC1 PMOS 8.3), so the reference must come to 17.1 uV: about 5 uA more in the reference (25 uA against its
20 uA budget) by the designer's estimate. The row stays on the pending list with its figure.
