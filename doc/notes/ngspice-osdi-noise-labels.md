# ngspice 45: per-device noise totals of OSDI devices are mislabelled

**Seen.** In the integrated noise summary (noise2 plot) of a bench with the kit's rppd (r3_cmc) and MOS (PSP),
the per-device total of a device exceeded the circuit's total, and the input-referred per-source entries of
a device were the output entries of another slot. A check with two 100 kOhm rppd and one plain 100 kOhm
resistor in a divider (1 to 2 kHz): each body thermal entry at the output read 0.429 uV, as 4kTR predicts,
and the per-source output entries added up to onoise_total; the per-device entries did not.

**Cause.** ngspice's labels of OSDI devices' noise vectors (not the project's circuit).

**Fix.** sdm/noise.py uses only the per-source output densities of the noise1 plot (which add up to
onoise_spectrum, checked at every frequency) and divides out the gain at each frequency, so each device's
input-referred part is exact. The same check showed that rppd makes thermal noise of 4kTR.
