# OTA1 phase margin at ff_1v08_0c, extracted

The retune below is not in main's cells: it was taken out again because it moved startup at ss_1v08_0c past
its limit (last section). The section "Fix" gives its sizes, drawn the same way as the cells it replaced.

**Seen.** The drawn sdm_int1 (commit e1986c8, Cc 0.83 pF, M5/M6 10/0.5 um) read ota1_pm 59.60 and 55.50 deg at
codes 0 and 31 at ff_1v08_0c, extracted (`signoff sim sweeps/sdm_int1_crossed.toml ota1_stb --corner ff_1v08_0c
--samples 0 -j 2`, 2026-12-21). The row's limit is 55 deg, and we aim for 57 deg at every crossed corner.

**Cause.** Fast transistors at 0 C put the input pair (weak inversion) at its highest gm, and the bcs capacitor
corner takes 10 % off Cc. The loop's crossover moves up to 28 MHz, against 19.5 to 24 MHz at the locked corners,
close to the poles at the output and on x1 and x1n. The nulling resistor alone cannot follow it. A smaller Rz
lowers the crossover but moves the zero too (table below).

**Fix.** Cc is 0.98 pF (25.5 um square, was 23.5 um), and M5/M6 are 10/0.35 um (were 10/0.5 um). The larger Cc
lowers the crossover. The shorter second-stage devices have 30 % less gate area on x1 and x1n, and they
raise gm5. That gives back the crossover frequency that Cc takes. On the extracted cell the crossover moved by
less than 5 % at the locked corners (tt 21.12 to 21.35 MHz at code 0), but on the schematic at tt it fell from
25.47 to 24.17 MHz (crossed-corners.md).
Rz, the second-stage current and the split loads are unchanged.

## Trials

Each trial is a copy of signoff's run deck of ota1_stb (ff_1v08_0c, extracted cell of commit e1986c8) with the
device values edited in the extracted netlist, run by hand in ngspice on 2026-12-21. To save time, the closed copy
of sdm_int1 that only serves op_match_mv was left out and rshunt was 1e11. The unchanged deck read 55.498 deg,
as in signoff (55.501). tt and ff_1v32_70c are the same deck with the header's corner changed.

| change (code 31) | corner | pm_deg | ugf_mhz | cm_pm_deg | dc_gain_db |
|---|---|---|---|---|---|
| as drawn | ff_1v08_0c | 55.50 | 28.02 | 49.99 | 66.00 |
| Rz 42 um (was 50) | ff_1v08_0c | 55.90 | 24.34 | 49.06 | |
| M5/M6 L 0.35 um | ff_1v08_0c | 56.07 | 30.33 | 50.35 | |
| Cc 25.5 um | ff_1v08_0c | 62.02 | 26.63 | 51.23 | |
| Cc 25.5 um and M5/M6 L 0.35 um | ff_1v08_0c | 62.49 | 28.92 | 51.56 | |
| Cc 25.5 um and M5/M6 L 0.35 um | tt | 70.63 | 22.54 | 55.67 | 65.46 |
| Cc 25.5 um and M5/M6 L 0.35 um | ff_1v32_70c | 68.19 | 20.21 | 52.59 | 63.86 |

Cc alone would have cost about 5 % of the crossover frequency at every corner. The crossover is what the loop's
SNDR needs from OTA1, so both changes were kept. The shorter devices cost 0.6 to 0.7 dB of DC gain.

## Taken out: startup at ss_1v08_0c

With the retune, the merged cells (defined off states, the clock-edge numerics and the retuned OTA1) read
settle_us = 21.204 at ss_1v08_0c against at most 20 (`signoff sim signoff/sdm.toml startup --corner
tt,ss_1v08_0c,ff_1v32_70c --samples 0`, 2026-12-21, schematic); tt and ff_1v32_70c read 8.62 and 7.19 us. Both
OTA output common modes drift by about 10 mV for 15 us after ready (cm1 0.564 V at 28 us, 0.554 V at 45 us), so
settle_cm2_us sets the figure. Two copies at ss_1v08_0c separate the causes: the off-state cells with the old
OTA1 and the decks' earlier numerics read 11.504 us, and the merged cells with the retuned OTA1 and the earlier
numerics 21.255 us. So the retune, not the numerics, moved it. The drift's mechanism (a weaker common-mode loop
with the shorter second stage, or a slower one with the larger Cc) was not separated, and Cc alone was not tried
in the whole chip. The retune waits on that, and the 57 deg aim at ff_1v08_0c stays open.
