# Block benches at the crossed corners

The locked corners pair slow transistors with slow passives, a low supply and cold, and fast with fast, high
and hot. sweeps/sdm_sweeps.toml adds the crossings that the specification's ranges allow: the skewed processes
sf and fs at 1.2 V and 27 C, ss at 1.32 V and 70 C, ff at 1.08 V and 0 C, and slow or fast transistors against
the opposite passives (ss_1v08_0c_rc_bcs, ff_1v32_70c_rc_wcs). We ran each block's shortest bench once at these
six corners, outside CI.

**dac_filter_shift failed at ss_1v08_0c_rc_bcs, 0.513 % against at most 0.5 % (schematic).** Every other row
met at every crossed corner. The miss came from two switches of the pb1 start-up booster in sdm_ref, which are
now wider (0.063 % there).

## Runs

- `make crossed JOBS=2`, 2026-12-20, nominal sample, schematic netlists. The 54 runs took 29 min of wall time on
  the shared machine and 3,500 s of run time in all. ota2_stb was the longest, at up to 226 s a run.
- dacfilt again after the bench fix below: `signoff sim sweeps/sdm_sweeps.toml dacfilt --corner
  sf,fs,ss_1v32_70c,ff_1v08_0c,ss_1v08_0c_rc_bcs,ff_1v32_70c_rc_wcs --samples 0 -j 1 --out build/crossed-dacfilt`,
  2026-12-20.

## Results

The stability rows give the worse of codes 0 and 31. That is code 31 everywhere except rep_cm_pm at sf, fs and
ff_1v08_0c, where code 0 reads lower by less than 0.04 deg. All figures are schematic. dac_filter_shift comes
from the second run, every other row from `make crossed`. The ota1 rows are of OTA1 with Cc 0.83 pF; the section
"Extracted sdm_int1" has the drawn cell as it is now.

| row (bench) | limit | netlist | sf | fs | ss_1v32_70c | ff_1v08_0c | ss_1v08_0c_rc_bcs | ff_1v32_70c_rc_wcs |
|---|---|---|---|---|---|---|---|---|
| ota1_pm (ota1_stb), deg | >= 55 | schematic | 65.3 | 66.2 | 73.2 | 57.6 | 59.7 | 72.4 |
| ota1_cm_pm (ota1_stb), deg | >= 45 | schematic | 64.1 | 63.4 | 66.0 | 60.7 | 52.8 | 66.7 |
| ota2_pm (ota2_stb), deg | >= 55 | schematic | 64.2 | 64.7 | 65.7 | 61.7 | 61.4 | 66.3 |
| ota2_cm_pm (ota2_stb), deg | >= 45 | schematic | 56.7 | 59.5 | 57.5 | 58.2 | 49.6 | 62.9 |
| rep_pm (rep_stb), deg | >= 55 | schematic | 65.3 | 66.2 | 68.3 | 60.5 | 58.1 | 69.1 |
| rep_cm_pm (rep_stb), deg | >= 45 | schematic | 56.1 | 56.9 | 57.8 | 54.4 | 51.3 | 59.5 |
| ref_pm (ref_stb), deg | >= 45 | schematic | 74.7 | 73.5 | 84.5 | 63.6 | 64.9 | 74.8 |
| loop_delay (eld), % of the clock | <= 5 | schematic | 0.18 | 0.16 | 0.16 | 0.18 | 0.45 | 0.11 |
| dac_filter_shift (dacfilt), % | <= 0.5 | schematic | 0.069 | 0.046 | 0.004 | 0.129 | **0.513** | 0.233 |

Slow transistors with low resistors and capacitors (ss_1v08_0c_rc_bcs) give the smallest margins of most loops.
The closest stability figures are ota1_pm at ff_1v08_0c (2.6 deg above its limit) and rep_pm at
ss_1v08_0c_rc_bcs (3.1 deg).

## dacfilt at ss_1v08_0c_rc_bcs

`make crossed` read 4.12 %. The bench's third operating point (filt = 0, q = 0) failed gmin and source stepping
and fell back to a transient operating point that had not settled. DAC2's PMOS into s2p read 0.2887 uA there,
while its twin into s2n read 0.3005 uA at the next point, although q steers neither PMOS. The bench now sets
`rshunt=1e12`, as rep_stb, ota1_stb and eld already do, and every point converges by gmin stepping. KLU without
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

## Extracted sdm_int1

`make crossed_ext` runs the drawn first integrator's ota1_stb on its extracted netlist at the six crossed corners
and at every crossing of the supply ends (1.08 and 1.32 V) with the temperature ends (0 and 70 C) for tt, ss and
ff transistors, with passives paired as at the locked corners (sweeps/sdm_int1_crossed.toml adds them to
signoff/sdm_int1.toml). ff_1v32_0c, the corner with the highest crossover, is also in signoff/sdm_int1.toml
itself, so CI holds the row there.

The cell as it is now (Cc 0.91 pF, ota1-margin-fast-cold.md) meets ota1_pm at every corner, 58.16 deg at worst
(ff_1v32_0c, code 31; one run gave no value, below). Its common-mode margin misses the modulator's 45 deg at one crossing:
ss_1v08_0c_rc_bcs reads 48.72 and 43.09 deg at codes 0 and 31, where the schematic reads 60.65 and 53.48 deg
(`signoff sim sweeps/sdm_sweeps.toml ota1_stb --corner ss_1v08_0c_rc_bcs --samples 0`, 2026-12-22). That row
is judged on the schematic in signoff/sdm.toml, so the miss is listed in signoff/pending
(crossed_ota1_cm_margin).

Runs: `make crossed_ext JOBS=5`, 2026-12-22, extracted, beside other work. Code 0 runs took 1 to 3 min and
code 31 runs 4 to over 40 min, most of it in ngspice's transient operating point of the closed copy of
sdm_int1 that serves op_match_mv. At ss_1v32_0c, code 31, that fallback ended in NaN after about an hour and the
run gave no value. A copy of its deck without the closed copy (run by hand with signoff's start-up file,
2026-12-22) found its operating point and read the figures in parentheses.

| corner | pm_deg code 0 | pm_deg code 31 | cm_pm_deg code 0 | cm_pm_deg code 31 | ugf_mhz code 0 / 31 |
|---|---|---|---|---|---|
| tt_1v08_0c | 68.29 | 64.28 | 66.04 | 53.09 | 23.32 / 24.52 |
| tt_1v08_70c | 72.06 | 68.80 | 66.09 | 53.42 | 15.78 / 16.54 |
| tt_1v32_0c | 67.31 | 62.89 | 70.39 | 55.99 | 24.85 / 25.99 |
| tt_1v32_70c | 72.00 | 68.39 | 69.59 | 54.95 | 16.45 / 17.23 |
| ss_1v08_70c | 76.84 | 73.96 | 65.08 | 55.19 | 14.04 / 14.74 |
| ss_1v32_0c | 70.92 | no operating point (66.81) | 73.07 | (58.75) | 23.09 / (24.13) |
| ss_1v32_70c | 76.66 | 73.38 | 71.58 | 57.87 | 14.76 / 15.46 |
| ff_1v08_0c | 63.47 | 59.15 | 64.53 | 50.68 | 25.93 / 27.23 |
| ff_1v08_70c | 66.80 | 63.16 | 64.52 | 50.43 | 17.97 / 18.81 |
| ff_1v32_0c | 62.80 | 58.16 | 65.73 | 52.50 | 27.36 / 28.65 |
| sf | 69.99 | 66.23 | 68.91 | 55.09 | 20.49 / 21.43 |
| fs | 71.02 | 66.96 | 68.72 | 54.38 | 20.21 / 21.29 |
| ss_1v08_0c_rc_bcs | 64.73 | 60.98 | 48.72 | 43.09 | 24.14 / 25.39 |
| ff_1v32_70c_rc_wcs | 76.80 | 72.85 | 74.01 | 58.78 | 15.42 / 16.23 |

The locked corners and ff_1v32_0c, from `signoff run signoff/sdm_int1.toml` (2026-12-22, extracted, SIGNOFF
PASS, DRC 0 errors, LVS match, its planted fault caught):

| corner | pm_deg code 0 | pm_deg code 31 | cm_pm_deg code 0 | cm_pm_deg code 31 | ugf_mhz code 0 / 31 |
|---|---|---|---|---|---|
| tt | 70.50 | 66.59 | 69.08 | 54.77 | 20.31 / 21.30 |
| ss_1v08_0c | 72.54 | 67.68 | 62.07 | 57.40 | 21.34 / 23.47 |
| ff_1v32_70c | 66.78 | 62.88 | 66.36 | 51.44 | 18.62 / 19.48 |
| ff_1v32_0c | 62.80 | 58.16 | 65.73 | 52.50 | 27.36 / 28.65 |

## Not run

- loop, cal, startup, noise1, trip and rep_trip at the crossed corners. `make crossed` runs one bench a block.
  loop and cal cost about 1,700 and 815 s of CPU a run, and the whole-chip decks meet the known solver stop at
  clock edges (timestep-too-small-at-clock-edges.md).
- Mismatch samples (`--samples 0`).
- The extracted sdm_int1 in any bench other than ota1_stb.
- The other blocks' benches at the supply and temperature ends (tt, ss and ff at 1.08 and 1.32 V, 0 and 70 C):
  `make crossed` covers the six crossed corners above.
