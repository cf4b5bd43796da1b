# Override read live after the wait

**Seen.** rtl/sdm_cal.sv drove the code bus from oc4..oc0 for as long as ovr = 1 in its done state, and from the
search register otherwise. A system that holds ovr through power-up and then releases it dropped the code to
the register's reset value, 16, with ready still 1. At ss_1v08_0c, where the search finds code 6, that puts the
loop's R*C 19.8 % long; at ff_1v32_70c (code 30) 19.7 % short. A glitch on an oc pin moved all three banks.

**Cause.** The override was a multiplexer on the output, not a load of the register.

**Fix.** At the end of the 16-clock wait with ovr = 1 the logic loads oc4..oc0 into the search register and
goes to its done state; the code bus is driven from the register alone. After that, ovr and oc4..oc0 are
ignored until en or bias_ok falls. The planted logic fault (tests/faults/sar_without_reset.patch) was rewritten
for the new output line and is still caught by logic_reset (44 unknown outputs on a copy, 2026-12-21).

**Cases.** tb/sdm_cal_tb.sv gained: ovr released after ready, each oc pin toggled after ready, ovr raised again
with another oc after ready, and ovr with oc raised after a finished search. With the old RTL the bench counts
9 failures, with the new one 0 (`make logic_tb`, 2026-12-21). The stock OpenROAD flow on the new RTL
(`bash flow/run.sh`, 2026-12-21): setup slack 115.92 ns, hold slack 0.0737 ns, 0 violations.
