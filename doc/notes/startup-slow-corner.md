# startup missed its row at ss_1v08_0c

**Seen.** startup (whole chip, supply ramp to vdd in 10 us with en tied high, schematic): settle_us = 23.59 us
at ss_1v08_0c against 20; tt 11.99 us and ff_1v32_70c 7.86 us met (signoff run of 2026-12-19). At ss the bias
currents settled 22.8 to 23.6 us after the ramp's end, the DAC1 PMOS line last; at tt about 2 us.

**Cause.** The reference started late at ss. bias_ok's supply trip sat at 1.052 to 1.056 V, 24 to 28 mV under
the 1.08 V supply, so its comparator decided on little overdrive with 0.1 uA tails. The amplifier then slewed pg
(several pF of mirror gates and the Miller capacitor) by 0.6 V from a bias of 0.43 uA.

## Fix

- The supply check now compares vref with one of two taps of the vcm string, chosen by its own output: it trips
  near 0.98 V rising and 0.93 V falling. Its pair and loads have 4 x the first cut's gate area.
- While Iref is under 80 % (comparator A) and en = 1, o1 is held at vdd and pg is pulled down by a 12 to 40 uA
  sink. The Miller capacitor (21.6 pF since the noise work) would otherwise tie pg to the first stage's 2.6 uA.
- The vcm string went from 2.4 to 1.2 MOhm with 4 pF to each rail (1 uA, was 0.5 uA). With the kick alone, tt
  read 20.42 us: both OTA output common modes followed vcm, which moved by up to 20 mV during the search and for
  6 us after ready (a copy of the deck under build/ that also saved vcm showed it). At 1.2 MOhm vcm moved by about
  6 mV.

## Figures

trip bench (sdm_core and the replica on ibr, the supply from 0.85 V to 1.1 V and back at 5 mV/us, schematic):

| corner | rising trip, V | falling trip, V | hysteresis, mV |
|---|---|---|---|
| tt | 0.986 | 0.929 | 57.1 |
| ss_1v08_0c | 0.984 | 0.927 | 57.7 |
| ff_1v32_70c | 0.973 | 0.919 | 53.8 |
| tt, 5 mismatch samples | 0.984 to 0.991 | 0.925 to 0.933 | 55.9 to 59.8 |

The trip deck runs with reltol = 1e-4: at 1e-3 one mismatch sample stopped with a too-small timestep at the
supply's first corner (10.6 us).

startup (schematic):

| corner | settle_us | last to settle | bias_ok after the ramp, us | deck |
|---|---|---|---|---|
| tt | 8.75 | OTA output common modes | -0.71 | startup with vcm saved (numerics unchanged) |
| ss_1v08_0c | 11.31 | OTA output common modes | 1.08 | startup |
| ff_1v32_70c | 7.19 | DAC2 PMOS line | -1.87 | a copy of startup on a 4 ns grid, under build/ |

The startup deck itself stopped at ff_1v32_70c with a too-small timestep at a clock edge (17.91 us), the known
solver stop of the whole-chip runs (timestep-too-small-at-clock-edges.md); the copy changes only the time grid.
The search starts before the output common modes settle (search_margin_us -2.0 at tt, -3.4 at ss), as in the
first cut (-4.5 at tt).

The cal bench on this design found code 16 at tt (rc_err_pct 0.13) and code 5 at ss_1v08_0c, as before, but
read 2.77 % at ss where the branch's base read 1.43 %. R1 and R2 are unchanged. C1 and C2 at code 5 read 1.4 %
lower over the 36 to 40 us window, while over 38 to 40 us both runs give 11.30 pF for C1 (within 0.02 %). Over
2 us windows the estimate swings between 9.3 and 11.3 pF in both runs, so the figure depends on where the window
falls; ready now comes 3.5 us earlier at ss. Not traced further.

## In the CI run of 2026-12-20

After the merge with the other blocks' work (commit 1ac7d2e) startup read 26.22 us at tt, 11.30 us at
ss_1v08_0c and 7.19 us at ff_1v32_70c (the ff deck ran through this time). At tt the biases were settled within
4.35 us; the two OTA output common modes settled last, at 26.2 us, after ready. The cause was the replica's bank written as one
instance a unit, whose internal nodes took the deck's cshunt (search-code-one-low.md). With the bank written
with m= again, tt read 8.71 us (signoff sim startup --corner tt, 2026-12-20).
