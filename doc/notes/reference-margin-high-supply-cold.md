# Reference loop margin at high supply and cold

**Seen.** ref_stb read ref_pm 45.38 deg at ff_1v32_0c (fast transistors, 1.32 V, 0 C) against at least 45, and
50.34 deg at tt_1v32_0c. The locked corners read 67.1 to 80.7 deg. The row was met, but by 0.38 deg, at a corner
inside the specification's ranges (`signoff sim sweeps/sdm_sweeps.toml ... --corner tt_1v08_0c,...,ff_1v32_0c`,
cells of commit e1aa125, 2026-12-22, schematic).

**Cause.** The amplifier's bias comes from XRB, a resistor from vdd, so the high supply raises its current and with
it the first stage's gm: the crossover was 0.68 MHz at ff_1v32_0c against 0.38 MHz at ff_1v32_70c and 0.25 MHz at
ss_1v08_0c. The margin is steep in the nulling resistor Rz. On copies of the run decks with only XRZ's length
changed (ref_stb, schematic, 2026-12-22), a larger Rz moved the crossover out and the margin fell off a cliff: at
ff_1v32_0c, 63 kOhm gave 45.4 deg at 0.68 MHz and 77 kOhm 13.7 deg at 0.95 MHz. Above the zero the first stage's
gain flattens near gm1*Rz, so the crossover then runs towards pg's pole; this reading fits the figures but was not
traced further. A smaller Rz costs margin at other corners, most at ss_1v08_0c_rc_bcs and ff_1v08_70c (table).

**Fix.** XRZ is 55 um long instead of 62 um: 56 kOhm at tt, 27 C, instead of 63 kOhm (values from an operating
point of the rppd alone; the cell's comment had called the earlier one 65 kOhm). Cm and every current are
unchanged, so no operating point moves.

| Rz at tt, 27 C | 46 kOhm | 51 kOhm | **56 kOhm** | 63 kOhm (before) | 77 kOhm |
|---|---|---|---|---|---|
| ff_1v32_0c | 54.28 | 58.60 | 58.09 | 45.38 | 13.73 |
| tt_1v32_0c | 64.12 | 68.72 | 67.55 | 50.34 | 14.63 |
| ff_1v08_70c | 45.26 | 51.75 | 57.68 | 64.82 | not run |
| ss_1v08_0c_rc_bcs | 44.50 | 51.49 | 57.70 | 64.80 | not run |
| tt | 58.69 | 65.54 | 71.04 | 74.09 | 48.34 |
| ss_1v08_0c | 60.49 | 67.85 | 74.28 | 80.69 | 65.55 |
| ff_1v32_70c | 52.48 | 58.88 | 63.93 | 67.11 | 48.09 |
| least over the 17 corners run | 44.50 | 51.49 | 57.68 | 45.38 | 13.73 (6 corners) |

ref_pm in deg, schematic. The 17 corners are the three locked ones, the six crossed corners and the eight supply
and temperature ends of sweeps/sdm_sweeps.toml. The columns of 46, 51, 56 and 77 kOhm come from the copies; the
63 kOhm column from the runs of the earlier cells (`signoff sim` of ref_stb at the same corners, 2026-12-22).
`make crossed` on the new cells (2026-12-22, schematic) repeats the 56 kOhm column: 57.68 deg at worst
(ff_1v08_70c), 58.09 at ff_1v32_0c, 57.70 at ss_1v08_0c_rc_bcs.

**Not run.** Mismatch samples of ref_stb, and the reference's settling on its own; the start-up, loop and cal
benches of CI run the new value at the locked corners.
