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

**Breakdown.** A sample can be split into terms by setting one of the kit's mismatch sigmas near zero while
every device keeps its draw. The sigma must be 1e-30, not 0: ngspice's agauss and gauss with a zero variation
skip their draw, so every device expanded after it changes, as with mm_ok = 0 (a small deck at seed 1 with two lv
NMOS, two rppd, two cap_cmim and an lv PMOS: with the NMOS sigmas at 0 the PMOS and both rppd read other values;
at 1e-30 only the NMOS changed). The lv MOS sigmas are the globals sg13g2_lv_{nmos,pmos}_{delvto,factuo,dw,dl}_mm;
rppd carries smm_rsh, smm_w and smm_l in its model, and cap_cmim a literal 0.01 in its agauss, so these were
set in copies of the model files. For one block or device, the kit's subcircuits are copied under other names
with their sigmas at 1e-30 and only the chosen instances point at them. `python3 -m sdm.zero_sigma` makes both
kinds of copy.

Each run is the cal deck of tt sample 1 cut at 17.5 us, just after the first decision (code 16 on trial), read
as the replica's held output at the rising edge of rclk (schematic, 2026-12-20). The uncut deck gives the same
figure (+15.81 against +15.79 mV, and +5.73 against +5.74 mV for the nominal run).

| sigmas set to 1e-30 | held output, mV | share of the +10.08 mV, mV |
|---|---|---|
| none | +15.81 | |
| every lv NMOS | +11.28 | 4.53 |
| every lv PMOS | +10.95 | 4.86 |
| every rppd | +15.06 | 0.75 |
| every cap_cmim | +15.83 | -0.02 |
| sdm_rep_ota | +6.50 | 9.31 |
| sdm_rep_net and sdm_rep_bank | +15.18 | 0.63 |
| sdm_rep_cmp | +15.80 | 0.01 |
| sdm_ref | +15.80 | 0.01 |
| OTA input pair (M1, M2) | +11.43 | 4.38 |
| OTA first-stage loads (M3, M4) | +11.38 | 4.43 |
| OTA second stage (M5 to M8) | +15.65 | 0.16 |
| OTA CMFB (MCT, MC1 to MC4) | +15.82 | -0.01 |

The replica OTA's offset is the dominant term, 9.3 of the 10.1 mV, and its input pair and first-stage loads
share it equally. That is why neither of the first two attempts halved the spread. The real reference moves
the held output by 0.01 mV, so what cal feeds the replica (ibr and vcm from sdm_ref, vref through 100 Ohm,
cshunt, reltol 1e-3) against rep_trip (an ideal 2.5 uA sink, vcm from a 50 kOhm source, no cshunt, reltol
1e-4) is not a term under mismatch. The replica's own rppd (Rr and the ladder) gives 0.75 mV, and its bank
against the main banks nothing. The whole-chip samples place other draws on the replica's devices than
rep_trip does, and 9.3 mV is about three times the rms of rep_trip's five samples, so sample 1 is a large
draw of the same OTA offset rather than a term that rep_trip lacks.

The comparator's trip was split the same way on a bench of sdm_rep_cmp alone (ff_1v32_70c, eight samples, a
differential input stepped by 0.5 mV from -10 to +10 mV through 1 kOhm and 1 pF a side, one decision a clock):

| sdm_rep_cmp | trip, rms of eight samples, mV |
|---|---|
| as drawn (tail 8u/0.13u) | 3.96 |
| latch NMOS (M5, M6) at 1e-30 | 2.35 |
| reset switches (MR1 to MR4) at 1e-30 | 2.82 |
| input pair at 1e-30 | 3.46 |
| latch PMOS (M3, M4) at 1e-30 | 4.02 |
| latch PMOS and NMOS 8u/1u | 4.21 over seven, sample 5 beyond -10 mV |
| tail 2u/1u | 2.17 |
| tail 1u/4u | 1.17 (0.75 at ss_1v08_0c) |

The latch NMOS and the reset switches dominate. Larger latch devices do not help, because the strong tail
charges a1 and a2 within a few ns and the latch engages before the pair has built a difference. A weak tail
lets the pair integrate first, so every latch-side mismatch is divided by that gain. The decision time with
0.1 mV at its inputs rises from 6.8 to 37.9 ns at ss_1v08_0c, nominal, against the half clock of 195 ns.

**Third attempt.** Both OTA terms were sized up together: the pair 120u/1u (4 x area, W/L kept), the loads
12u/4u and the CMFB diodes 4u/4u. In cal at tt sample 1 (cut decks as above) the held output then moved by
only +2.0 mV from its nominal, against +10.1 mV. The sizes break the replica's stability, though (rep_stb at ff_1v32_70c, code 31,
copies of the run deck, 2026-12-20):

| change | rep_pm, deg | rep_cm_pm, deg |
|---|---|---|
| comparator tail only | 59.5 | 52.6 |
| and the pair 120u/1u | 42.5 | 55.5 |
| and the loads 12u/4u, diodes 4u/4u | 58.9 | 15.1 |
| and both | 41.9 | 16.6 |

The pair's gate and drain capacitance lowers the differential margin, and the loads' gates put four times the
capacitance on vcmc, the CMFB's output node. The larger OTA also moved the whole chip's nominal held output
differently from rep_trip. A ladder that restored rep_trip's nominal (Ra 17.9 um) left cal at tt at -1.10 mV,
which would have found code 15. Only the comparator's weak tail was kept, and it is out of main again (below).

**Cause.** The replica OTA's offset, in equal parts from its input pair and its first-stage loads, reaches the
held output about three times over. Neither can be made larger without new compensation of the OTA's
differential loop and of its common-mode loop.

**Tried and taken out again.** The comparator's clocked tail at 1u/4u (it is 8u/0.13u), with the replica OTA,
its ladder and the other rows' circuits as before, gave the figures below. With it and the drawn pair fingers
of sdm_int1 (sdm_int1-layout.md), the CI run of commit 13f489c stopped its tt loop at vin_fs = -0.5 with
timestep too small at 16.1159 us ("trouble with node vip"), a run that the cells of commit 90eb3c5 run through.
loop_typical and power have no pending row, so main's cells went back to those of 90eb3c5 until the solver
stop (timestep-too-small-at-clock-edges.md) is understood. The weak tail is the mend for the comparator's
trip and waits on that.

| run (schematic, 2026-12-20) | figure |
|---|---|
| `signoff sim signoff/sdm.toml rep_stb --corner tt,ss_1v08_0c,ff_1v32_70c --at code=0,31` | rep_pm 59.5 deg at worst (ff_1v32_70c, code 31), rep_cm_pm 52.6 deg at worst (the same), as before |
| `signoff sim signoff/sdm.toml cal --corner tt --samples 5 -j 3` | nominal code 16, 0.12 %; samples codes 18, 16, 16, 17, 15 (3.22, 0.64, 0.62, 1.03, 2.08 %); 5,149 s of CPU |
| `signoff sim signoff/sdm.toml cal --corner ss_1v08_0c,ff_1v32_70c` | ss_1v08_0c code 6, 0.50 %; ff_1v32_70c code 30, 1.52 %, its last decision at -2.38 mV (code 31 on trial); 889 and 902 s of CPU |
| `signoff sim signoff/sdm.toml startup --corner tt` | settle_us 8.60 (at most 20); 714 s of CPU |
| `make rep_sweep JOBS=3`, trip at tt, samples 1 to 3, mV | -0.63, 0.38, 0.38 |
| `signoff sim sweeps/sdm_sweeps.toml rep_sweep --corner ff_1v32_70c --samples 3 -j 3`, trip, mV | no figure (one transient stopped with timestep too small at 3.90 us; the steps put the trip between -2.0 and +2.0), 1.13, 0.38 |

A rep_sweep run took about 15 min of CPU here beside other work (the Makefile had said 5), so make rep_sweep was
stopped after tt samples 1 to 3, and ff_1v32_70c was run for its samples 1 to 3 (the earlier 7.38 mV was
sample 2). ss_1v08_0c and samples 4 and 5 were not run. The same samples read 0.38, 3.37 and 0.88 mV at tt and
-0.87, 7.38 and 0.63 mV at ff_1v32_70c with the strong tail.

The held outputs at the first decision are those of the earlier runs to within 0.05 mV, as the comparator is
not in them. tt sample 1 still reads +15.79 mV at code 16 and +1.40 mV at code 18 on trial, which the
comparator keeps, so it finds code 18 and rc_trim_mismatch stays missed at 3.22 %. Sample 5 now reads
2.08 % at the same code 15 that gave 2.92 % before, as it did in the CI run of commit 90eb3c5.

**Open.** The row needs the OTA's offset halved, that is the pair and the loads both at four times their
area, with the OTA's differential and common-mode compensation redone for their capacitance, and the ladder
set again against the whole chip's nominal held output (not rep_trip's). Moving the threshold alone would not
do. The nominal held output at code 16 is +5.72 mV at tt, about 2 mV above the half-LSB point, and 2.5 mV less
would give sample 1 code 17. At ff_1v32_70c, though, the nominal search already ends a code short (R*C 1.5 %
short at code 30, with code 31 refused at -2.38 mV), and the same shift moves it further down.

**Fourth attempt (its cells are kept on the branch rep-ota and are not in main).** The pair and the loads were
both made larger, and the two loops were compensated again for their capacitance:

| device | before | now | why |
|---|---|---|---|
| input pair M1, M2 | 60u/0.5u | 120u/1u | 4 x area at the same W/L, gm about 170 uS in weak inversion |
| loads M3, M4 | 6u/2u | 6u/4u | 2 x area at lower gm/Id |
| CMFB diodes MC3, MC4 | 2u/2u, 2.5 uA | 4u/4u, 5 uA | the loads are 1.5 x the diode, not 3 x |
| CMFB tail MCT | 16u/1u, 5 uA | 32u/1u, 10 uA | raises the vcmc pole against the loads' gates |
| CMFB pair MC1, MC2 | 8u/0.5u | 16u/0.5u | same density, so ctail keeps its headroom at ss_1v08_0c |
| nulling R | 6 kOhm (23 um) | 9.4 kOhm (36 um) | see below |
| Cc | 0.5 pF (18.2 um) | 0.67 pF (21 um) | see below |
| reset divider | Rf, Rg | Rf, Rg and 0.33 pF across Rf | see below |

The OTA draws 78 uA while the search runs (73 before) and is off once it ends, as before.

The OTA's input-referred offset was read on the rep_stb deck at tt, code 31, as the DC difference of the
outputs with the mismatch libraries and seeds 1 to 40 (op only, copies of the run deck, 2026-12-21). The draws
are the same for both, because no device was added to sdm_rep_ota, so the samples pair up.

| sdm_rep_ota | offset, rms of 40 seeds, mV |
|---|---|
| before | 0.80 |
| pair 120u/1u, loads 6u/4u (kept) | 0.44 |
| and loads 8u/4u | 0.44 |
| and loads 6u/6u | 0.37 (rep_cm_pm 43.2 deg at ff_1v32_70c, code 31) |
| and loads 8u/6u | 0.37 (rep_cm_pm 38.4 deg at ff_1v32_70c, code 31) |

Longer loads would give another 15 %, but their gates pull the vcmc pole under the CM crossover again.

**Compensation.** With the larger pair and the old 6 kOhm and 0.5 pF, rep_pm read 42.3 deg at ff_1v32_70c,
code 31. The pair's drain and gate-drain capacitance on x1 with the nulling resistor makes a pole near the
crossover. A sweep at that corner and code (copies of the run deck) gave:

| nulling R (rppd length), Cc (side) | rep_pm, deg | ugf, MHz | rep_cm_pm, deg |
|---|---|---|---|
| 23 um, 18.2 um | 42.3 | 39.7 | 47.0 |
| 30 um, 20 um | 54.9 | 38.5 | 55.7 |
| 30 um, 22 um | 63.1 | 34.8 | 61.2 |
| 36 um, 20 um | 57.1 | 42.3 | 58.2 |
| 36 um, 21 um (kept) | 61.3 | 40.7 | 61.2 |
| 45 um, 21 um | 58.0 | 49.9 | 65.1 |

36 um and 21 um keep the loop's unity gain near 40 MHz at code 31.

**Reset ringing.** In the cut cal deck at tt the new OTA rang in reset, about +/-100 mV on the differential
output, and had not settled when the window opened. The nominal held output at the first decision fell from
+5.73 to -1.86 mV, which would have found code 15. In reset each gate is fed from a 120/80 kOhm divider on the
opposite output. Its 48 kOhm against the pair's gate (0.48 pF at tt) is a pole near 7 MHz, inside the reset
loop. A lead capacitor of 0.33 pF across each Rf makes Rf Cd = Rg Cgs, so beta stays 0.4 through the crossover.
With it the reset settles within 0.2 us without overshoot, and the nominal held output is +5.36 mV at the ladder
as drawn.

**Split loads, tried.** Loads split into a fixed part on its own gate line and a small part on vcmc (as in
OTA1) would have kept the vcmc pole. At ss_1v08_0c the rep_stb operating point then came up with the outputs
at 0.91 V, vcmc at 0, the pair's gates at 0.62 V and its tail out of saturation, at a fixed share of 2/3, 1/2
and 1/3 alike. With every load on vcmc the CMFB turns the loads off in that state and the kick current pulls
the outputs down. The fixed loads hold x1 low instead, so that state is stable. All loads stay on vcmc.

**Ladder.** The held output at the first decision (code 16 on trial) was read on the cut decks at tt (copies of
the cal decks, 2026-12-21):

| cells | nominal, mV | sample 1, mV |
|---|---|---|
| before | +5.73 | +15.81 |
| new OTA, no lead capacitors | -1.86 | +4.09 |
| new OTA and lead capacitors, Ra 20.5 um | +5.36 | |
| the same, Ra 25 um | +13.75 | +19.58 |

The held output moves by 1.86 mV per um of Ra. At the drawn 20.5 um the nominal is within 0.4 mV of the old
+5.73 mV, so the ladder was kept. Sample 1 moves by +5.8 mV from its nominal against +10.1 mV before.

**Runs** (schematic, 2026-12-21, cells of commit 4cafebf):

| run | figure |
|---|---|
| `signoff sim signoff/sdm.toml rep_stb --corner tt,ss_1v08_0c,ff_1v32_70c --at code=0,31 -j 3` | rep_pm 59.8 deg at worst (ff_1v32_70c, code 31), rep_cm_pm 60.8 deg at worst (ff_1v32_70c, code 0); 59.5 and 52.6 before |
| `signoff sim signoff/sdm.toml cal --corner ss_1v08_0c,ff_1v32_70c -j 1` | ss_1v08_0c code 5, 2.21 % (code 6 on trial read +0.01 mV); ff_1v32_70c code 30, 1.53 % (code 31 on trial read -2.67 mV); 744 and 918 s of CPU |
| `signoff sim signoff/sdm.toml cal --corner tt --samples 5 -j 2 --out build/cal-mm-tt` | see below; rc_trim met at 2.21 % at worst over the three nominal runs |

| tt | code | rc_err_pct | held output at code 16, mV | CPU, s |
|---|---|---|---|---|
| nominal | 16 | 1.12 | +5.36 | 904 |
| sample 1 | 17 | 1.61 | +11.20 | 891 |
| sample 2 | 16 | 0.48 | +4.11 | 725 |
| sample 3 | 16 at the stop | none | +4.14 | |
| sample 4 | 16 | 0.41 | +7.56 | 760 |
| sample 5 | 16 | 0.51 | +1.74 | 713 |

Sample 3 stopped with timestep too small at 27.05 us, after ready (24.32 us) and before the measurement
window, so it has code 16 and no rc_err_pct (timestep-too-small-at-clock-edges.md).

Sample 1 now finds code 17 (1.61 %) where it found 18 (3.23 %). Its held output at code 16 is 5.8 mV above
the nominal, against 10.1 mV before.

Two nominal figures moved against the earlier runs. The tt run finds code 16 as before, but
rc_err_pct reads 1.12 against 0.12 to 0.16 % in the earlier runs (rc1 -1.12 %, rc2 -1.05 %). The cells of
these runs differ from the earlier ones in sdm_rep alone, which does not drive the measurement copies of
sdm_int1 and sdm_int2, and the earlier CI run of commit d283e8e read -0.65 % for int1 at the same code. The
cause was not found. At ss_1v08_0c the held output at code 6 is now +0.01 mV, and the comparator refused it,
so the nominal search ends at code 5 (2.21 %) against code 6 (0.50 %) before. The old cells read +0.41 mV
there (cut deck at ss_1v08_0c, 2026-12-21), so that corner's rounding was already within half a millivolt of
the comparator's trip, and the new OTA moved it by 0.4 mV. At tt the held output at code 17 is -1.95 mV, and
sample 4 read +0.33 mV there, which the comparator refused. A ladder shift that gives ss_1v08_0c a safe code
6 would therefore move tt toward code 17, so the ladder was not moved.

**Status.** rc_trim_mismatch is not shown: four of the five tt samples read 1.61 % at worst, within the 2.5 %
aimed at, and sample 3 gave no figure. The OTA's offset is 0.55 times the old one on the rep_stb deck, and
sample 1's share 0.58 times. ss_1v08_0c's and ff_1v32_70c's five samples were not run with these cells.
These cells stay out of main until the ss_1v08_0c rounding and the tt rc_err_pct of 1.12 % are understood.
