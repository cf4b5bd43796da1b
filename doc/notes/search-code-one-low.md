# The search finds one code low at tt

**Seen.** In the CI run of 2026-12-20 (commit 1ac7d2e, schematic) the whole-chip search found code 15 at tt,
where the sign-off run of 2026-12-19 found 16. The residual RC error rose from 0.16 to 2.19 % at tt, and at
ff_1v32_70c the search found 29 with 2.81 % (30 and 0.53 % before). Two of the five tt mismatch samples found
code 14 and missed rc_trim_mismatch (3.74 and 3.69 % against 3 %).

**What was measured.** The cal bench prints the replica's held output at each decision. At tt the first
decision (code 16 on trial) read -3.3 mV, so bit 4 was cleared. The replica alone (rep_trip, ideal bias, code
16) reads +3.5 mV, and its comparator trips at +0.13 mV (make rep_sweep), so the whole chip moves the held
output by about -7 mV, close to one LSB of the search.

**What was tried** (cal at tt, nominal sample, copies of the project, 2026-12-20):

| change to the present design | code | held output at the first decision, mV |
|---|---|---|
| none (CI run) | 15 | -3.27 |
| sdm_ref of the first cut | 15 | -3.30 |
| sdm_int1 of the first cut | 15 | -3.36 |
| sdm_int2 of the first cut | 15 | -3.28 |
| sdm_rep of the first cut (bank written with m=) | 16 | +5.46 |

**Cause.** The replica's bank written as one cap_cmim instance a unit (review C6). The kit's cap_cmim is a
subcircuit with a 55 mOhm resistor in series with the capacitor, so each instance adds an internal node, and
the whole-chip decks' `cshunt=1e-15` puts 1 fF on every node: 77 fF more on each of the replica's summing nodes,
about three times the parasitic that its preload ladder was set to absorb. The replica alone (rep_trip) runs
without cshunt, which is why it read the same held output with either form of the bank.

**First fix.** The replica's bank was written with m= again, as in the first cut (cal at tt: code 16, 0.12 %,
one run of 2026-12-20 on a copy). That cost the replica one mismatch draw a weight (review C6), and in the next
CI run rep_stb found no operating point at ss_1v08_0c (stability-benches-operating-point.md).

**Fix.** Each unit is again its own cap_cmim instance, now with its first pin (the side of the kit's 55 mOhm
resistor and internal node) on the OTA output. The 77 fF of cshunt a side then sit on the output, which the OTA
drives, and the held output does not move. Cal at tt, nominal sample: code 16, 0.12 %, held output +5.74 mV at
the first decision (+5.46 with m=), ready at 24.32 us; startup at tt 8.71 us (signoff sim cal and startup, tt,
schematic, 2026-12-20). The main banks of sdm_int1 and sdm_int2 carry their 77 fF a side on the summing nodes,
where it adds to the OTA's input capacitance at a virtual ground and leaves R*C as it is.

**Under mismatch.** `signoff sim signoff/sdm.toml cal --corner tt --samples 5` on the fixed bank (2026-12-20):
codes 18, 16, 16, 17 and 15 (3.23, 0.63, 0.60, 1.02 and 2.92 %). Sample 1 misses the 3 % row and sample 5 keeps
0.08 % of margin. What moves the search under mismatch is in search-budget-under-mismatch.md.
