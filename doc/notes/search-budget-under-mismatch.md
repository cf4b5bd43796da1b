# The search's budget under mismatch

**Seen.** With every bank unit drawing its own mismatch (review C6), the start-up search at tt misses
rc_trim_mismatch in one of five samples. `signoff sim signoff/sdm.toml cal --corner tt --samples 5`
(schematic, 2026-12-20, replica bank one instance a unit with its first pin on the output):

| run | code | rc_err_pct | held output at the first decision, mV |
|---|---|---|---|
| nominal | 16 | 0.12 | +5.74 |
| sample 1 | 18 | 3.23 | +15.79 |
| sample 2 | 16 | 0.63 | +4.61 |
| sample 3 | 16 | 0.60 | +1.84 |
| sample 4 | 17 | 1.02 | +10.73 |
| sample 5 | 15 | 2.92 | -1.33 |

One code of the search moves the held output by about 7 mV at tt (the nominal run's five decisions read
+5.74, -47.06, -22.17, -8.66 and -1.55 mV at trial codes 16, 24, 20, 18 and 17). The measurement copies of
sdm_int1 and sdm_int2 read R and C within 0.2 % of their nominal values at the found code, so the error is the
replica's decision: its held output moves by -7 to +10 mV (6.3 mV rms) from sample to sample, which is one to
one and a half codes.

At the other two corners (`make cal_mismatch CORNER=ss_1v08_0c SAMPLES=5` and the same at ff_1v32_70c,
schematic, 2026-12-20):

| corner | nominal | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|---|
| ss_1v08_0c, code | 6 | 7 | 6 | 5 | 6 | 5 |
| ss_1v08_0c, rc_err_pct | 0.41 | 2.97 | 0.97 | 1.67 | 0.71 | 2.04 |
| ff_1v32_70c, code | 30 | 31 | 30 | 30 | 31 | 29 |
| ff_1v32_70c, rc_err_pct | 1.29 | 1.90 | 0.39 | 1.79 | 0.96 | 1.11 |

Every sample there is within 3 %, but ss sample 1 keeps only 0.03 % of margin against the 0.5 % we aim at. At
ff_1v32_70c the nominal search ends at code 30 with R*C 1.3 % short, so two samples sit on the top code and the
range has about one code left at that corner.

**Replica alone.** rep_trip runs the replica with ideal bias at code 16. Its held output over five samples
moves by +1.3, +5.9, +0.3, 0.0 and +0.5 mV from the nominal +3.55 mV (2.7 mV rms; signoff sim rep_trip, tt,
samples 5, schematic, 2026-12-20). The whole-chip samples spread more than that, which five samples a bench
cannot settle; the cal bench adds the real reference and the main blocks around the replica.

**Attempts** (rep_trip at tt, five samples, on copies of the project, 2026-12-20):

| change to sdm_rep_ota | nominal held, mV | samples, mV | rms move, mV |
|---|---|---|---|
| none | 3.55 | 4.82, 9.45, 3.85, 3.56, 4.04 | 2.7 |
| input pair 4 x area (120u/1u) | 7.22 | 4.42, 10.98, 6.13, 5.10, 9.36 | 2.5 |
| first-stage loads and CMFB diodes 4 x area (12u/4u, 4u/4u) | 3.51 | 6.00, 7.75, 4.87, 4.26, 4.18 | 2.5 |

Neither halved the spread, as a pair- or load-dominated offset would. The larger pair also moves the nominal
held output by 3.7 mV, half a code, through its gate capacitance on the summing nodes. Neither change was kept.

**Comparator.** The replica comparator's own trip point under mismatch, `make rep_sweep JOBS=8` (replica
alone, held output swept, five samples a corner, schematic, 2026-12-20):

| corner | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|
| tt, mV | 0.38 | 3.37 | 0.88 | -0.13 | 3.13 |
| ss_1v08_0c, mV | 0.12 | 1.37 | 0.62 | -0.13 | 1.37 |
| ff_1v32_70c, mV | -0.87 | 7.38 | 0.63 | -1.62 | 6.38 |

Four of fifteen are outside the budget's +/-2.25 mV, and the spread is widest at ff_1v32_70c, where one code of
the search is about 8 mV of held output. The samples lean positive (mean +1.6 mV). The input pair is 32 um2,
but the latch devices (4u/0.5u PMOS, 2u/0.5u NMOS) and the minimum-size reset switches are small, so their
mismatch is the likely term. The comparator is not in the held-output figures above, so it adds to them.

**Cause.** Not found for the held output. The OTA's offset (three times Vos on the held output) is not the main term by the trials
above. The comparator's trip is outside these figures, because the held output is read at its inputs.

**Open.** rc_trim_mismatch stays listed with 3.23 % at tt sample 1. The levers not yet tried are a longer
window (more held output a code against the same offsets) and a per-term breakdown of the held output in one
sample. Such a breakdown cannot use the kit's per-instance `mm_ok=0`: with it the device skips its random
draws, so every device expanded after it takes other draws than in the full sample (two lv NMOS in series, tt,
seed 1: the second read 19.28 uA with the first at mm_ok = 1 and 16.38 uA with it at 0). A breakdown must keep
every draw, for example by zeroing one of the kit's global mismatch parameters at a time.
