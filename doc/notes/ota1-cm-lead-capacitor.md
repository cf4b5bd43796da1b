# OTA1 common-mode margin of the drawn cell, slow transistors with fast passives

**Seen.** The drawn sdm_int1's extracted ota1_stb read cm_pm_deg 48.72 and 43.09 deg at codes 0 and 31 at
ss_1v08_0c_rc_bcs (slow transistors, low resistors and capacitors, 1.08 V, 0 C), against the 45 deg of the
modulator's ota1_cm_pm row, where the schematic read 60.65 and 53.48 deg (`make crossed_ext`, 2026-12-22,
extracted, lead capacitors of 80 fF). Every other crossing met 45 deg extracted, the lowest at 50.4 deg
(ff_1v08_70c, code 31).

**Cause.** The common-mode loop senses the outputs through two 1 MOhm rppd resistors into vcms, the CMFB pair's
gate, with an 80 fF lead capacitor across each. At this corner the crossover is 1.59 MHz (code 31). On copies of
the code 31 run deck without the closed copy of sdm_int1 (which read 41.49 deg against 43.09 in the run), taking
out the extracted wiring capacitance of vcms gave back 1.2 deg, and that of the CMFB amplifier's own nodes
(vcmc, ctail, cd2) 2.0 deg. Most of the loss therefore lies elsewhere in what extraction adds, most likely along
the drawn sense resistors (20 segments each, with their wiring between them, where the schematic lumps the
resistor's capacitance at its ends). That was not isolated.

**Fix.** Both lead capacitors are 160 fF (10.25 um square, were 7.25 um), so that the sense path is capacitive
from about 1 MHz instead of 2 MHz and carries the common mode past what the resistors add. On the same copies:

| lead capacitors | cm_pm_deg code 31 | pm_deg code 31 | cm_pm_deg code 0 |
|---|---|---|---|
| 80 fF (before) | 41.49 | 61.10 | not run |
| 80 fF, no wiring capacitance on vcms | 42.69 | 61.11 | not run |
| 80 fF, none on vcmc, ctail and cd2 | 43.49 | 61.12 | not run |
| 120 fF | 54.09 | 60.99 | not run |
| **160 fF** | 63.40 | 60.87 | 71.47 |

Extracted, ss_1v08_0c_rc_bcs, copies run by hand with signoff's start-up file (2026-12-22). Each lead capacitor
adds its value to its output in differential mode: the differential crossover fell by 2 % and pm_deg by 0.2 deg
there. The cell was redrawn and re-extracted with the same cell box; `signoff run signoff/sdm_int1.toml`
(2026-12-22, extracted): SIGNOFF PASS, DRC 0 errors, LVS match, its planted fault caught, ota1_pm 58.18 deg at
worst (ff_1v32_0c, code 31; 58.16 before), cm_pm_deg 69.5 to 89.7 deg at the four corners (51.4 to 69.1
before). crossed-corners.md has the fixed cell at every crossing.

sdm_int2 has the same sense network and was not changed: it is not drawn, and its schematic reads at least
49.19 deg (ss_1v08_0c_rc_bcs, code 31, `make crossed`, 2026-12-22). Once it is drawn, its extracted common-mode
margin at that corner needs the same check.
