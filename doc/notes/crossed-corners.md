# Block benches at the crossed corners

The locked corners pair slow transistors with slow passives, a low supply and cold, and fast with fast, high
and hot. sweeps/sdm_sweeps.toml adds the crossings that the specification's ranges allow: the skewed processes
sf and fs at 1.2 V and 27 C, ss at 1.32 V and 70 C, ff at 1.08 V and 0 C, slow or fast transistors against
the opposite passives (ss_1v08_0c_rc_bcs, ff_1v32_70c_rc_wcs), and the other crossings of the supply ends (1.08
and 1.32 V) with the temperature ends (0 and 70 C) for tt, ss and ff transistors, passives paired as at the
locked corners. `make crossed` runs each block's shortest bench once at these 14 corners, outside CI: ota1_stb
(sdm_int1), ota2_stb (sdm_int2), rep_stb (sdm_rep), ref_stb (sdm_ref), eld (sdm_cmp) and dacfilt (sdm_dac).
`make crossed_ext` runs the drawn sdm_int1's extracted ota1_stb at the same 14 corners.

What failed there, and what was done:

- **dac_filter_shift at ss_1v08_0c_rc_bcs, 0.513 % against at most 0.5 %** (schematic, 2026-12-20). Two switches
  of the pb1 start-up booster in sdm_ref are now wider: 0.070 % there.
- **Extracted ota1_pm at ff_1v32_0c, 54.56 deg against at least 55** (2026-12-22). OTA1's Miller capacitor is
  0.91 pF (ota1-margin-fast-cold.md); signoff/sdm_int1.toml holds that corner in CI.
- **Extracted ota1_cm_pm at ss_1v08_0c_rc_bcs, 48.72 and 43.09 deg at codes 0 and 31 against at least 45**
  (2026-12-22). OTA1's common-mode lead capacitors are 160 fF: 71.32 and 63.30 deg (ota1-cm-lead-capacitor.md).
- **eld found no operating point at ss_1v08_0c_rc_bcs** (2026-12-22), so loop_delay had no value there. The
  bench has a 1 pA/V shunt: 0.45 % (defined-off-states.md, section "rshunt in eld").
- ref_pm read 45.38 deg at ff_1v32_0c, met by 0.38 deg, on a cliff in the nulling resistor. The resistor is
  56 kOhm instead of 63: 57.68 deg at worst over the 17 corners (reference-margin-high-supply-cold.md).

With the cells as they are now, every row of these benches is met at every one of the 14 corners, on the
schematic and, for ota1_stb, extracted, where one run (ss_1v32_0c, code 31) gave no value and a copy of its deck
met (tables below).

## Runs

- `make crossed JOBS=2`, 2026-12-20, the six crossed corners, nominal sample, schematic netlists. The 54 runs took
  29 min of wall time on the shared machine and 3,500 s of run time in all. ota2_stb was the longest, at up to
  226 s a run.
- dacfilt again after the bench fix below: `signoff sim sweeps/sdm_sweeps.toml dacfilt --corner
  sf,fs,ss_1v32_70c,ff_1v08_0c,ss_1v08_0c_rc_bcs,ff_1v32_70c_rc_wcs --samples 0 -j 1 --out build/crossed-dacfilt`,
  2026-12-20.
- The same six benches at the eight supply and temperature ends on the cells of commit e1aa125: `signoff sim
  sweeps/sdm_sweeps.toml ota1_stb ota2_stb rep_stb ref_stb eld dacfilt --corner tt_1v08_0c,...,ff_1v32_0c
  --samples 0 -j 6`, 2026-12-22, schematic: 72 runs in 13.5 min of wall time.
- `make crossed JOBS=5` at all 14 corners on the cells as they are now but eld's shunt, 2026-12-22, schematic:
  126 runs in 27 min of wall time, beside `make crossed_ext` and `signoff run signoff/sdm_int1.toml`. eld at
  ss_1v08_0c_rc_bcs found no operating point there; with the shunt it was run again (`signoff sim
  sweeps/sdm_sweeps.toml eld --corner tt,ss_1v08_0c,ff_1v32_70c,ss_1v08_0c_rc_bcs --samples 0`, 2026-12-22).

## Results

Worst of codes 0 and 31 for the stability rows, in deg; loop_delay and dac_filter_shift in %. All figures are
schematic, from `make crossed` of 2026-12-22 on the cells as they are now, except eld at ss_1v08_0c_rc_bcs
(marked *), which comes from the rerun with the shunt.

| corner | ota1_pm | ota1_cm_pm | ota2_pm | ota2_cm_pm | rep_pm | rep_cm_pm | ref_pm | loop_delay | dac_filter_shift |
|---|---|---|---|---|---|---|---|---|---|
| limit | >= 55 | >= 45 | >= 55 | >= 45 | >= 55 | >= 45 | >= 45 | <= 5 | <= 0.5 |
| sf | 68.81 | 78.07 | 64.22 | 56.69 | 65.26 | 56.14 | 71.30 | 0.174 | 0.125 |
| fs | 69.67 | 77.57 | 64.66 | 59.47 | 66.16 | 56.86 | 70.84 | 0.162 | 0.059 |
| ss_1v32_70c | 76.38 | 78.84 | 65.68 | 57.48 | 68.32 | 57.84 | 80.23 | 0.160 | 0.034 |
| ff_1v08_0c | 61.22 | 75.88 | 61.66 | 58.17 | 60.50 | 54.41 | 59.12 | 0.177 | 0.164 |
| ss_1v08_0c_rc_bcs | 63.45 | 70.45 | 61.34 | 49.19 | 58.10 | 51.26 | 57.70 | 0.447* | 0.070 |
| ff_1v32_70c_rc_wcs | 75.61 | 79.50 | 66.27 | 62.85 | 69.10 | 59.49 | 79.61 | 0.105 | 0.160 |
| tt_1v08_0c | 66.53 | 77.57 | 65.79 | 58.53 | 64.92 | 56.86 | 67.69 | 0.263 | 0.072 |
| tt_1v08_70c | 71.61 | 76.05 | 61.89 | 56.40 | 62.24 | 55.23 | 64.73 | 0.219 | 0.037 |
| tt_1v32_0c | 65.36 | 79.12 | 65.89 | 59.01 | 67.70 | 57.13 | 67.55 | 0.130 | 0.084 |
| tt_1v32_70c | 71.18 | 76.96 | 62.00 | 56.67 | 64.19 | 55.38 | 72.87 | 0.129 | 0.029 |
| ss_1v08_70c | 77.10 | 77.29 | 65.65 | 57.01 | 65.93 | 57.41 | 70.03 | 0.337 | 0.014 |
| ss_1v32_0c | 69.34 | 80.89 | 69.77 | 59.24 | 72.16 | 59.44 | 76.38 | 0.165 | 0.038 |
| ff_1v08_70c | 65.64 | 74.01 | 58.06 | 55.38 | 57.93 | 52.54 | 57.68 | 0.161 | 0.021 |
| ff_1v32_0c | 60.39 | 76.92 | 61.89 | 58.55 | 62.68 | 54.55 | 58.09 | 0.103 | 0.165 |

The closest figures: ota2_pm and rep_pm at ff_1v08_70c (3.1 and 2.9 deg above 55), ota2_cm_pm at
ss_1v08_0c_rc_bcs (4.2 deg above 45). The stability rows' worst code is 31 everywhere except rep_cm_pm at sf, fs,
ff_1v08_0c, tt_1v08_0c, tt_1v32_0c, ss_1v32_0c and ff_1v32_0c, where code 0 reads lower by less than 0.2 deg.

On the cells of commit e1aa125 (before OTA1's 160 fF lead capacitors and the reference's 56 kOhm resistor), the
eight ends read as follows (same benches, 2026-12-22, schematic). ref_pm at ff_1v32_0c was the only figure within 1
deg of its limit.

| corner | ota1_pm | ota1_cm_pm | ota2_pm | ota2_cm_pm | rep_pm | rep_cm_pm | ref_pm | loop_delay | dac_filter_shift |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v08_0c | 66.52 | 62.93 | 65.80 | 58.54 | 64.92 | 56.86 | 72.97 | 0.263 | 0.072 |
| tt_1v08_70c | 72.16 | 62.69 | 61.89 | 56.40 | 62.24 | 55.23 | 72.32 | 0.219 | 0.037 |
| tt_1v32_0c | 65.16 | 65.24 | 65.89 | 59.01 | 67.70 | 57.13 | 50.34 | 0.130 | 0.084 |
| tt_1v32_70c | 71.71 | 63.98 | 62.00 | 56.67 | 64.19 | 55.38 | 76.33 | 0.129 | 0.029 |
| ss_1v08_70c | 77.71 | 64.10 | 65.65 | 57.02 | 65.93 | 57.41 | 78.00 | 0.336 | 0.014 |
| ss_1v32_0c | 69.05 | 67.39 | 69.77 | 59.24 | 72.16 | 59.44 | 55.29 | 0.165 | 0.038 |
| ff_1v08_70c | 66.10 | 60.40 | 58.06 | 55.38 | 57.93 | 52.54 | 64.82 | 0.161 | 0.021 |
| ff_1v32_0c | 60.31 | 62.54 | 61.89 | 58.55 | 62.68 | 54.55 | **45.38** | 0.103 | 0.165 |

The earlier table of the six crossed corners on the cells of 2026-12-20 (OTA1 with Cc 0.83 pF) is in the history
of this file; its one miss, dac_filter_shift, is the next section.

## dacfilt at ss_1v08_0c_rc_bcs

`make crossed` read 4.12 %. The bench's third operating point (filt = 0, q = 0) failed gmin and source stepping
and fell back to a transient operating point that had not settled. DAC2's PMOS into s2p read 0.2887 uA there,
while its twin into s2n read 0.3005 uA at the next point, although q steers neither PMOS. The bench then set
`rshunt=1e12`, as rep_stb, ota1_stb and eld did then, and every point converged by gmin stepping (the shunt left
dacfilt again with the defined off states, defined-off-states.md). KLU without
rshunt, reltol = 1e-4 with it and rshunt = 1e14 all give 0.512 to 0.513 % on copies of the run deck. At the locked
corners the fix moves shift_pct by less than 0.001 points: tt 0.0495 to 0.0490, ss_1v08_0c 0.3037 to 0.3040 and
ff_1v32_70c 0.2189 to 0.2181 % (`signoff sim signoff/sdm.toml dacfilt --corner tt,ss_1v08_0c,ff_1v32_70c
--samples 0`, before and after, 2026-12-20, schematic).

With the fix the block still misses by 0.013 points. In the second run DAC1's PMOS carry 2.6303 uA with the
filters in and 2.6169 uA with them bypassed. While filt = 0 the pb1 start-up booster joins pr1 through two 1 u /
0.13 u NMOS switches (XSP1B, XSS1B in sdm_ref). On copies of the run deck that print the node voltages (schematic,
2026-12-20), these switches drop 13 and 12 mV, so the booster's PMOS and sink work at drain voltages other than
the replica's, and pr1 sits 2.2 mV higher than with filt = 1. At ss_1v08_0c the same shift is 1.3 mV. The low
resistors raise every bias current (DAC1's PMOS carry 2.63 uA here against 2.18 uA at ss_1v08_0c), so more current
crosses the switches. On a copy with both switches 10 u wide the shift fell to 0.002 %.

**Fix.** Both switches are now 4 u / 0.13 u. At 10 u the drop was gone, but their leakage at ff_1v32_70c moved
DAC1's PMOS current by 1.10 % between filt = 1 and filt = 0, so 10 u was not kept. A 10 u / 0.5 u pair read
9.6 % there and was dropped as well. With 4 u, shift_pct reads (`signoff sim ... dacfilt --samples 0`,
schematic, 2026-12-20):

| corner | tt | ss_1v08_0c | ff_1v32_70c | sf | fs | ss_1v32_70c | ff_1v08_0c | ss_1v08_0c_rc_bcs | ff_1v32_70c_rc_wcs |
|---|---|---|---|---|---|---|---|---|---|
| shift_pct, % | 0.084 | 0.020 | 0.077 | 0.125 | 0.058 | 0.034 | 0.164 | 0.063 | 0.160 |

The booster also sets the start-up. startup at tt reads 8.60 us with the change (signoff sim, schematic,
2026-12-20). In the CI run of commit 90eb3c5, which has the change, cal met at the three locked corners and
every loop run that ran through met; two loop runs stopped at a clock edge (timestep-too-small-at-clock-edges.md).
The project's own dac_filter_shift row in signoff/sdm.toml already covers every corner in
sweeps/sdm_sweeps.toml, so `make crossed` judges this case again and we added no row.

## Operating points from the transient fallback

Seven further runs found their operating point only through ngspice's transient fallback. These were ota1_stb
at ff_1v08_0c and ff_1v32_70c_rc_wcs, ota2_stb at ff_1v08_0c, ff_1v32_70c_rc_wcs, fs and ss_1v08_0c_rc_bcs (all
at code 31), and ref_stb at ss_1v08_0c_rc_bcs. The supply current shows it: ota2_stb at ff_1v08_0c read 27.34 uA
at code 31 against 26.77 uA at code 0, while at the corners that converged the two codes agree within
0.01 uA. We reran copies of the run decks with a shunt that let the point converge (DM / CM margins,
schematic, 2026-12-20):

- ota1_stb, code 31, rshunt = 1e11: 57.56 / 60.67 deg at ff_1v08_0c and 72.37 / 66.68 deg at
  ff_1v32_70c_rc_wcs, against 57.57 / 60.67 and 72.38 / 66.68 deg in the run.
- ota2_stb, code 31, rshunt = 1e12: 61.67 / 58.17 deg at ff_1v08_0c, as in the run, and 61.35 / 49.20 deg at
  ss_1v08_0c_rc_bcs against 61.41 / 49.59 deg.
- ref_stb, rshunt = 1e12: 64.80 deg at ss_1v08_0c_rc_bcs against 64.94 deg.

ref_stb's Iref read 11.05 uA on the copy against 10.90 uA in the run. ota2_stb at fs and ff_1v32_70c_rc_wcs
still fell back with rshunt = 1e12 and repeated the run's margins. No figure moved by more than 0.4 deg and no
verdict changed, so ota1_stb, ota2_stb and ref_stb are as they were. The results table keeps the run's figures.
The lowest ota2 common-mode margin is 49.2 deg on the converged copy.

In `make crossed` of 2026-12-22 (ota1_stb and ota2_stb carry rshunt = 1e12 since, defined-off-states.md) the code
31 runs of ota1_stb at fs, ss_1v08_0c_rc_bcs, ss_1v08_70c, tt_1v08_0c, tt_1v08_70c and ff_1v32_70c_rc_wcs and of
ota2_stb at sf, ss_1v32_70c, ss_1v08_70c, tt_1v08_0c, tt_1v08_70c and ff_1v32_70c_rc_wcs reached their operating
point through the transient fallback for at least one of their analyses ("Transient op started" in their logs).
They were not rerun on converged copies. The closest of their figures is 6.9 deg above its limit (ota2_pm 61.89 deg
at tt_1v08_70c). This stays under review_d1_operating_point in signoff/pending.

## Extracted sdm_int1

`make crossed_ext` runs the drawn first integrator's ota1_stb on its extracted netlist at the six crossed corners
and at every crossing of the supply ends (1.08 and 1.32 V) with the temperature ends (0 and 70 C) for tt, ss and
ff transistors, with passives paired as at the locked corners (sweeps/sdm_int1_crossed.toml adds them to
signoff/sdm_int1.toml). ff_1v32_0c, the corner with the highest crossover, is also in signoff/sdm_int1.toml
itself, so CI holds the row there.

The cell as it is now (Cc 0.91 pF, ota1-margin-fast-cold.md; common-mode lead capacitors 160 fF,
ota1-cm-lead-capacitor.md) meets ota1_pm at every corner, 58.18 deg at worst (ff_1v32_0c, code 31), and the
modulator's 45 deg common-mode margin at every corner, 63.30 deg at worst (ss_1v08_0c_rc_bcs, code 31). With
80 fF lead capacitors that corner read 48.72 and 43.09 deg at codes 0 and 31, where the schematic read 60.65 and
53.48 deg (make crossed_ext and `signoff sim sweeps/sdm_sweeps.toml ota1_stb --corner ss_1v08_0c_rc_bcs`,
2026-12-22); the table of that cell is in the history of this file.

Runs: `make crossed_ext JOBS=3`, 2026-12-22, extracted, beside other work. Code 0 runs took 1 to 4 min and code 31
runs 3 to 28 min (from the run folders' file times), most of it, as far as the logs show, in ngspice's transient
operating point (the earlier run traced it to the closed copy of sdm_int1 that serves op_match_mv). At ss_1v32_0c,
code 31, that fallback had not finished when signoff's 60 minutes ran out, so the run gave no value, as with the
earlier cell (whose fallback ended in NaN). A copy of its deck without the closed copy (run by hand with signoff's
start-up file, 2026-12-22) found its operating point and read the figures in parentheses. At tt_1v08_0c, code 0,
the two copies' operating points differed by 23.8 mV (op_match_mv; 0.05 to 1.7 mV elsewhere); that run's operating
point came from the transient fallback; its margins (68.45 and 88.31 deg) are 13 deg or more above their limits.

| corner | pm_deg code 0 | pm_deg code 31 | cm_pm_deg code 0 | cm_pm_deg code 31 | ugf_mhz code 0 / 31 |
|---|---|---|---|---|---|
| tt_1v08_0c | 68.45 | 64.19 | 88.31 | 72.67 | 22.62 / 23.97 |
| tt_1v08_70c | 71.48 | 68.30 | 84.27 | 70.87 | 15.56 / 16.29 |
| tt_1v32_0c | 67.21 | 62.96 | 92.52 | 75.01 | 24.26 / 25.38 |
| tt_1v32_70c | 71.47 | 67.90 | 88.30 | 72.22 | 16.20 / 16.95 |
| ss_1v08_70c | 76.17 | 73.39 | 82.54 | 72.32 | 13.82 / 14.49 |
| ss_1v32_0c | 70.97 | no value (66.92) | 93.03 | (77.02) | 22.46 / (23.46) |
| ss_1v32_70c | 76.06 | 72.83 | 88.90 | 74.46 | 14.51 / 15.18 |
| ff_1v08_0c | 63.34 | 59.06 | 87.35 | 70.76 | 25.43 / 26.70 |
| ff_1v08_70c | 66.33 | 62.74 | 83.84 | 68.44 | 17.73 / 18.55 |
| ff_1v32_0c | 62.69 | 58.18 | 89.70 | 72.48 | 26.81 / 28.06 |
| sf | 69.67 | 65.97 | 88.44 | 73.55 | 20.09 / 21.00 |
| fs | 70.66 | 66.69 | 89.31 | 72.86 | 19.83 / 20.87 |
| ss_1v08_0c_rc_bcs | 64.46 | 60.88 | 71.32 | 63.30 | 23.71 / 24.81 |
| ff_1v32_70c_rc_wcs | 76.21 | 72.39 | 92.94 | 75.51 | 15.15 / 15.92 |

The locked corners and ff_1v32_0c, from `signoff run signoff/sdm_int1.toml` in the CI run of commit 6c60fd8
(2026-12-22, extracted, SIGNOFF PASS, DRC 0 errors, LVS match, its planted fault caught):

| corner | pm_deg code 0 | pm_deg code 31 | cm_pm_deg code 0 | cm_pm_deg code 31 | ugf_mhz code 0 / 31 |
|---|---|---|---|---|---|
| tt | 70.17 | 66.32 | 89.17 | 73.22 | 19.92 / 20.88 |
| ss_1v08_0c | 72.41 | 67.78 | 82.43 | 76.18 | 20.79 / 22.83 |
| ff_1v32_70c | 66.32 | 62.46 | 86.37 | 69.50 | 18.36 / 19.20 |
| ff_1v32_0c | 62.69 | 58.18 | 89.70 | 72.48 | 26.81 / 28.06 |

## Not run

- loop, cal, startup, noise1, trip and rep_trip at the crossed corners and the ends. `make crossed` runs one bench
  a block. loop and cal cost about 900 to 1,900 and 450 to 1,000 s of CPU a run, and the whole-chip decks meet the
  known solver stop at clock edges (timestep-too-small-at-clock-edges.md).
- Mismatch samples (`--samples 0`).
- The extracted sdm_int1 in any bench other than ota1_stb.
