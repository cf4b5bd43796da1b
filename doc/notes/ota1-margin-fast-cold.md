# OTA1 phase margin with fast transistors, cold

**Seen.** The drawn sdm_int1 with Cc 0.83 pF read ota1_pm 54.56 deg at ff_1v32_0c, code 31, extracted, against
at least 55. The crossover was 29.40 MHz. ff_1v08_0c read 55.50 deg at code 31, and every other crossing of the
supply ends with the temperature ends met the row (table below). The locked corners pair fast transistors with
70 C only, and the crossed corners had ff cold at 1.08 V only, so this case had not been run.

**Cause.** The crossover is highest with fast transistors, cold, a high supply and the largest bank: 29.40 MHz
at ff_1v32_0c, code 31, against 19.66 MHz at ff_1v08_70c. The input pair works in weak inversion, so its gm
rises as the temperature falls, and code 31 raises the feedback factor. Cc 0.83 pF left too little phase at that
crossover. The Rz trials below show that the crossover follows Rz (24.4 MHz at 42 um, 36.1 MHz at 60 um), so
there it lies above 1/(2 pi Rz Cc), where the compensation branch's impedance is mostly Rz.

**Fix.** Cc is 0.91 pF (24.6 um square, was 23.5 um). Rz, the second stage and every current are unchanged, so
no operating point moves. The crossover falls by about 2.5 % and the margin rises by 3.6 deg at ff_1v32_0c.
crossed-corners.md has the extracted figures of the fixed cell at every crossing.

## Before the fix

Extracted ota1_stb of the cell with Cc 0.83 pF (`signoff sim sweeps/sdm_int1_crossed.toml ota1_stb --corner
... --samples 0 -j 6`, 2026-12-22). The run at ss_1v32_0c, code 31, was stopped by hand after 40 min of CPU in
ngspice's transient operating point; a copy of its deck without the closed sdm_int1 read 63.65 deg there.

| corner | pm_deg code 0 | pm_deg code 31 | cm_pm_deg code 0 | cm_pm_deg code 31 | ugf_mhz code 0 / 31 |
|---|---|---|---|---|---|
| tt_1v08_0c | 64.57 | 60.77 | 65.68 | 52.59 | 24.07 / 25.19 |
| tt_1v08_70c | 68.09 | 64.91 | 65.41 | 52.69 | 16.58 / 17.30 |
| tt_1v32_0c | 63.71 | 59.48 | 70.47 | 55.55 | 25.55 / 26.61 |
| tt_1v32_70c | 68.08 | 64.53 | 69.14 | 54.28 | 17.25 / 17.98 |
| ss_1v08_70c | 72.93 | 70.12 | 64.34 | 54.54 | 14.75 / 15.42 |
| ss_1v32_0c | 67.53 | (63.65) | 73.05 | (58.46) | 23.67 / (24.63) |
| ss_1v32_70c | 72.82 | 69.57 | 71.07 | 57.34 | 15.47 / 16.13 |
| ff_1v08_0c | 59.60 | 55.50 | 64.37 | 49.98 | 26.82 / 28.02 |
| ff_1v08_70c | 62.77 | 59.24 | 63.90 | 49.60 | 18.86 / 19.66 |
| ff_1v32_0c | 59.08 | **54.56** | 65.80 | 52.03 | 28.21 / 29.40 |
| sf | 66.10 | 62.53 | 68.54 | 54.64 | 21.28 / 22.14 |
| fs | 67.09 | 63.22 | 68.44 | 53.85 | 21.02 / 22.02 |
| ss_1v08_0c_rc_bcs | 60.81 | 57.27 | 47.62 | 40.51 | 25.05 / 26.18 |
| ff_1v32_70c_rc_wcs | 72.97 | 69.05 | 73.99 | 58.28 | 16.13 / 16.89 |

## Trials

Copies of the run deck at ff_1v32_0c, code 31 (extracted, Cc 0.83 pF), with Cc or Rz edited in the extracted
netlist and the closed copy of sdm_int1, which serves only op_match_mv, left out. The unchanged copy read
54.56 deg, as the bench. Run by hand in ngspice with signoff's start-up file, 2026-12-22.

| Cc side, um | Rz length, um | pm_deg | ugf_mhz | cm_pm_deg |
|---|---|---|---|---|
| 23.5 | 50 | 54.56 | 29.41 | 52.03 |
| 24.0 | 50 | 56.22 | 29.05 | 52.23 |
| 24.5 | 50 | 57.85 | 28.71 | 52.45 |
| 25.0 | 50 | 59.44 | 28.39 | 52.74 |
| 25.5 | 50 | 60.97 | 28.07 | 53.01 |
| 24.5 | 42 | 59.19 | 24.42 | 51.45 |
| 24.5 | 46 | 59.11 | 26.36 | 51.95 |
| 24.5 | 55 | 54.41 | 32.22 | 53.08 |
| 24.5 | 60 | 49.25 | 36.14 | 53.71 |

Cc buys about 3.3 deg per um of side for 1.1 % of crossover. A shorter Rz buys at most 4.6 deg and costs up to
15 % of crossover, so Rz stays.

## Attempts and the whole-chip decks

Each Cc was drawn into the schematic and run in the whole-chip startup deck at ss_1v08_0c (`signoff sim
signoff/sdm.toml startup --corner ss_1v08_0c --samples 0`) and the cal deck at the same corner, 2026-12-22,
schematic.

| Cc | startup settle_us at ss_1v08_0c (at most 20) | cal at ss_1v08_0c | taken |
|---|---|---|---|
| 0.83 pF (23.5 um), before | 11.50 | code 6, 1.06 % (CI run of commit ba5f9d8) | |
| 0.98 pF with M5/M6 at 10/0.35 um, tried in an earlier change (run of 2026-12-21) | 21.20 | | no |
| 0.94 pF (25.0 um) | 21.20 | not run | no |
| 0.90 pF (24.5 um) | 11.71 | stopped at 2.06 us with timestep too small | no |
| 0.89 pF (24.4 um) | not run | code 6, 1.05 % | no |
| 0.91 pF (24.6 um) | 13.27 | code 6, 1.05 % | yes |

**Startup.** The settling figure at ss_1v08_0c is set by vcm, not by OTA1. Copies of the startup deck that also
saved vcm and the code (Cc 0.83 and 0.94 pF) show both OTA output common modes 10 to 14 mV above vcm from 13 us
on, while vcm itself swings by about +/-20 mV with a period of about 4 us through the wait and the search.
The two runs agree within about 1 mV until 14 us and part after that. With 0.94 pF the search's fourth decision
went the other way (code 5, not 6; the cal decks with 0.89 and 0.91 pF take that decision on 0.37 mV), and vcm
with both common modes stayed 10 to 12 mV from its final value until 31 us, where with 0.83 pF it was inside
10 mV from 21.5 us. Any change of the loop can move this figure by several microseconds, as 0.91 pF did
(13.27 us), so the startup row's margin at ss_1v08_0c is smaller than the figure suggests. The swing is listed in signoff/pending (review_vcm_swing).

**The stop.** With 0.90 pF the cal deck at ss_1v08_0c stopped 8.6 ns after the fifth rising clock edge, the
whole-chip decks' known simulator stop (timestep-too-small-at-clock-edges.md). The same deck with 0.89 and
0.91 pF ran through with equal figures. One run a value shows no rate, but it fits the earlier stops, which
moved with every change of cells or numerics. 0.90 pF
was left out because its rc_trim row would have had no value at that corner. 0.91 pF is 0.3 deg better. With
0.91 pF the CI run of commit f69eb63 then lost two loop runs at ff_1v32_70c to the same stop, while copies of
them with the search's numerics kept after ready ran through with exact means
(timestep-too-small-at-clock-edges.md). We did not try further values of Cc against the stops: the stops move
with any change, and the loop row keeps a 'tool:' reason instead.
