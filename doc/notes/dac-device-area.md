# DAC gate lines too slow for the start-up row

**Seen.** A supply ramp with en tied high (scratch deck of sdm_ref and sdm_dac, schematic): the DAC1 tail
settled to 2 % about 20 us after t = 0, the DAC2 tail 35 us, the DAC1 PMOS 58 us and the DAC2 PMOS 125 us,
against 20 us after the ramp's end.

**Cause.** The pb lines start at vdd and slew on the small replica currents, then settle with the line's
capacitance (gates of >= 1500 um2, as the plan sized them for 1/f) times the replica's source impedance.

**Fix.** DAC2's devices at 5/10.55 um (53 um2): DAC2's noise enters after the first integrator's gain, and its
share of noise1 is below 0.01 uV. DAC1's PMOS at 40/10 um (400 um2, noise1 +0.3 uV), which also quarters its
gate leakage. A start-up booster on the pb1 replica (eight times its current while filt = 0). The sdm_ref
sink of the replica's bias turns off at filt = 1, so the replica's switch opening at ready no longer pulls
charge out of nb1 (a 15 % dip before). The whole-chip startup bench (tt, schematic) then read
settle_us = 11.97. These sizes depart from the plan's ">= 1500 um2 for every DAC output device" for DAC2 and
DAC1's PMOS; noise1 shows what it costs.
