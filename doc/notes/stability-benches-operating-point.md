# Stability benches on the real reference: operating points that did not converge

**Seen.** Once rep_stb took its bias and vcm from sdm_ref (search state, filt = 0) instead of an ideal 2.5 uA
mirror, its operating point at ss_1v08_0c failed gmin stepping, true gmin stepping and source stepping at both
codes, and ngspice fell back to a transient operating point. The 1e12 H inductors that close the bench's DC loop
do not settle in a transient, so the summing nodes sat at 0.36 to 0.56 V instead of 0.26 V, and code 0 read a
margin of 28.5 deg with the unity crossing at 18 MHz (signoff sim rep_stb, ss_1v08_0c, schematic, 2026-12-20).
The same failure showed on the extracted sdm_int1 in ota1_stb, where every one of the five operating points of a
run fell back to a slow transient one.

**What was tried** (copies of the rep_stb run deck at ss_1v08_0c, code 31, op only):

| change | result |
|---|---|
| ideal bias in place of sdm_ref | converges |
| sdm_ref alone, filt = 0, with the bench's sources | converges |
| sdm_ref beside the replica but sharing only the supply and enable | fails |
| .nodeset on the summing nodes and outputs, on the comparator's latch | fails |
| 1e9 Ohm in place of the inductors | fails |
| itl1 = 1000, gminsteps = 20, noopiter, KLU | fail |
| rshunt = 1e12 | converges (code 0 directly, code 31 through source stepping) |

**Cause.** Not found beyond this: each part converges alone and the union does not, so the stepping of the
whole matrix fails, not a single device.

**Fix.** rep_stb and ota1_stb set `rshunt=1e12`: 1 pA/V from every node to ground, far below the kit's gate
leakage, which leaves the margins unchanged where the operating point converged before (rep_stb at tt: 70.9 and
65.7 deg at codes 0 and 31 with and without it). rep_stb also prints op_err_mv, the summing node's distance
from where the DC loop puts it, and writes no loop-gain table when it exceeds 1 mV, so a wrong operating point
gives no margin instead of a false one. On the extracted cell rshunt did not remove every stepping failure: a trial
copy with a 40 um nulling resistor, at ff_1v32_70c and code 31, had logged 8 before it was stopped.

**Again, with the replica's bank written with m=.** In the CI run of 2026-12-20 on commit 8e46952, rep_stb at
ss_1v08_0c failed every stepping at both codes even with rshunt, and op_err_mv read 105.9, so the bench wrote
no table and rep_pm gave no value. Only the replica's bank had changed (m= in place of one instance a unit). On
copies of the op: itl1 = 2000, gminsteps = 100 with srcsteps = 100, pivrel = 1e-2, .nodeset on the outputs and
summing nodes, and no rshunt all failed; the earlier bank (one instance a unit) converged through source
stepping. With the bank back to one instance a unit (first pin on the output) rep_stb at ss_1v08_0c reads 74.3
and 68.8 deg DM, 58.5 and 58.7 deg CM at codes 0 and 31, and tt and ff_1v32_70c read as before (59.5 deg
worst, at ff code 31) (signoff sim rep_stb, schematic, 2026-12-20).

**ota2_stb.** At code 31, tt and ss_1v08_0c failed every stepping and took the transient fallback; its
op_match_mv (the opened copy against the closed cell) still read 0.01 and 0.23 mV. With `rshunt=1e12` ss
converges directly (op_match_mv 0.001; ota2_pm 69.76 against 69.60 deg, ota2_cm_pm 57.97 against 58.35 deg),
while tt still falls back to the transient operating point with the same figures (64.39 and 58.07 deg)
(signoff sim ota2_stb, code 31, schematic, 2026-12-20).

With the defined off states (defined-off-states.md) rep_stb, eld and dacfilt no longer set rshunt, and each
finds its operating point without the transient fallback at the three corners (signoff sim, 2026-12-21,
schematic). ota1_stb and ota2_stb keep it: without it the CI run of commit ba5f9d8 found no operating point
for ota2_stb at ss_1v08_0c, code 31, or for the extracted ota1_stb there.
