# startup misses its row at ss_1v08_0c

**Seen.** startup (whole chip, supply ramp to vdd in 10 us with en tied high, schematic): settle_us = 23.59 us
at ss_1v08_0c against 20; tt 11.99 us and ff_1v32_70c 7.86 us met (signoff run of 2026-12-19). At ss the bias
currents settle 22.8 to 23.6 us after the ramp's end, the DAC1 PMOS line last; at tt about 2 us.

**Cause.** Not found yet. At ss every bias line settles together about 21 us later than at tt, which points at
the reference's own start (bias_ok and Iref at 1.08 V) rather than at one slow line.

**Fix.** None yet; the row is on the pending list with its figure.
