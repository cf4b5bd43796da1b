# OTA1 and OTA2: common-mode loop margin of the first cut

**Seen.** ota1_stb (tt, schematic): the common-mode loop's phase margin was 8 to 18 degrees; at code 0 its
phase fell by about 225 degrees near 1 to 2 MHz while the loop gain was still above one.

**Cause.** Two: the CMFB pair's 92 fF gate seen through the 0.5 MOhm sense resistors made a pole near
3 MHz; and at code 0 the off bank units (6.25 pF a side), parked at vcm through about 100 kOhm switches, fed
the output common mode into vcm, the CMFB reference.

**Fix.** An 80 fF lead capacitor across each sense resistor and a CMFB pair half as wide; weak parking
switches (W/L = 0.15/10, 0.5 to 0.8 MOhm). ota1_stb then read cm_pm_deg 71.2/63.3 (codes 0/31, tt),
65.1/55.6 at ff_1v32_70c.
