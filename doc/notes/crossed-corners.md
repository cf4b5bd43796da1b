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
from the second run, every other row from `make crossed`.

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
(sweeps/sdm_int1_crossed.toml adds them to signoff/sdm_int1.toml). On the cell as it is in main (Cc 0.83 pF,
M5/M6 10/0.5 um, with the off-state pulls of commit e1986c8) it read 59.60 and 55.50 deg at ff_1v08_0c, codes 0
and 31 (`signoff sim sweeps/sdm_int1_crossed.toml ota1_stb --corner ff_1v08_0c --samples 0 -j 2`, 2026-12-21,
extracted): the row's 55 deg is met there, the 57 deg aimed at is not. The other crossed corners were not run on
that cell.

A retune that met 57 deg is described in ota1-margin-fast-cold.md and was taken out again, because it moved
startup at ss_1v08_0c past its limit. Its figures follow. We ran it on the cells of commit 9bd4671, with
OTA1's Cc at 0.98 pF and M5/M6 at 10/0.35 um (ota1-margin-fast-cold.md), on 2026-12-21:
`signoff sim sweeps/sdm_int1_crossed.toml ota1_stb --corner sf,fs,ss_1v32_70c,ff_1v08_0c,ss_1v08_0c_rc_bcs,ff_1v32_70c_rc_wcs
--samples 0 -j 2 --out build/crossed-ext`. Code 0 runs took 2 to 3 min each and code 31 runs 5 to 20 min, beside
other work. The run at ss_1v08_0c_rc_bcs, code 31, had not ended after 37 min of CPU, when this note was written.
Its operating point failed gmin and source stepping and went to ngspice's transient fallback. Every other margin
meets 57 deg (DM) and 45 deg (CM).

| corner | pm_deg code 0 | pm_deg code 31 | cm_pm_deg code 0 | cm_pm_deg code 31 | ugf_mhz code 0 / 31 |
|---|---|---|---|---|---|
| sf | 74.21 | 70.18 | 69.59 | 55.97 | 21.66 / 22.82 |
| fs | 75.31 | 71.03 | 69.24 | 55.26 | 21.21 / 22.51 |
| ss_1v32_70c | 81.99 | 78.53 | 72.35 | 58.72 | 15.37 / 16.24 |
| ff_1v08_0c | 67.17 | 62.47 | 65.15 | 51.54 | 27.38 / 28.97 |
| ss_1v08_0c_rc_bcs | 68.97 | not finished | 49.98 | not finished | 25.47 / - |
| ff_1v32_70c_rc_wcs | 81.80 | 77.62 | 74.54 | 59.56 | 16.02 / 17.01 |

On the schematic at ff_1v08_0c the same cells read 69.34 and 64.36 deg (cm_pm_deg 76.26 and 61.67, ugf_mhz 31.48
and 32.58) at codes 0 and 31 (`signoff sim sweeps/sdm_sweeps.toml ota1_stb --corner ff_1v08_0c --samples 0 -j 1`,
2026-12-21), against 57.6 deg at code 31 in the results table above. The schematic runs at the other five crossed
corners were not made in time. Before the change, the extracted cell of commit e1986c8 read 59.60 and 55.50 deg at ff_1v08_0c (codes 0 and 31,
same command at that corner alone). The locked corners, from `make layout` on commit 9bd4671 (2026-12-21,
extracted, SIGNOFF PASS, DRC 0 errors, LVS match):

| corner | pm_deg code 0 | pm_deg code 31 | cm_pm_deg code 0 | cm_pm_deg code 31 | ugf_mhz code 0 / 31 |
|---|---|---|---|---|---|
| tt | 74.77 | 70.63 | 69.72 | 55.65 | 21.35 / 22.57 |
| ss_1v08_0c | 75.37 | 71.32 | 62.81 | 53.83 | 23.00 / 24.21 |
| ff_1v32_70c | 72.24 | 68.21 | 67.09 | 52.56 | 19.18 / 20.23 |

The same cells on the schematic at the locked corners (`signoff sim signoff/sdm.toml ota1_stb --corner
tt,ss_1v08_0c,ff_1v32_70c --samples 0 -j 1`, 2026-12-21):

| corner | pm_deg code 0 | pm_deg code 31 | cm_pm_deg code 0 | cm_pm_deg code 31 | ugf_mhz code 0 / 31 |
|---|---|---|---|---|---|
| tt | 77.98 | 73.42 | 78.95 | 64.74 | 24.17 / 25.09 |
| ss_1v08_0c | 77.33 | 73.07 | 71.99 | 63.22 | 26.82 / 28.04 |
| ff_1v32_70c | 76.00 | 71.26 | 77.25 | 62.09 | 21.19 / 21.99 |

On the schematic the crossover at tt fell from 25.47 to 24.17 MHz at code 0 (25.94 to 25.09 at code 31), while
on the extracted cell it rose from 21.12 to 21.35 MHz. noise1 at 70 C is unchanged: 21.21, 22.27 and 20.11 uVrms
at tt, ss_1v08_0c and ff_1v32_70c (`signoff sim signoff/sdm.toml noise1 --corner tt,ss_1v08_0c,ff_1v32_70c
--samples 0 -j 1`, 2026-12-21, schematic). OTA1's supply current in ota1_stb at tt is 59.67 uA extracted, as
before (59.68).

## Not run

- loop, cal, startup, noise1, trip and rep_trip at the crossed corners. `make crossed` runs one bench a block.
  loop and cal cost about 1,700 and 815 s of CPU a run, and the whole-chip decks meet the known solver stop at
  clock edges (timestep-too-small-at-clock-edges.md).
- Mismatch samples (`--samples 0`).
- The extracted sdm_int1 in any bench other than ota1_stb.
