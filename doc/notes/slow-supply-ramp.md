# Slow supply ramp: final code and DAC currents after 1 ms

A slow supply ramp can let the search run while the supply is still low, with a starved replica, and the code
it finds is then kept. benches/slowramp.sp checks that it is not: it takes the whole modulator through a 10 us
ramp and then, after a reset, through a 1 ms ramp, each with en tied high and the input at zero. The clock
runs through both ramps from a buffer on the same supply, so the search starts whenever bias_ok lets it. The
post script (benches/slowramp_post.py) reads both runs and prints:

| figure | meaning |
|---|---|
| code_fast, code_slow, code_diff | code at the end of each run, and the slow run's less the fast run's |
| ready_fast_us, ready_slow_us | ready's rising edge, from the start of each run |
| idac1n_shift_pct .. idac2p_shift_pct | each DAC current after the slow ramp against the fast ramp, in percent |
| dac_shift_pct | the largest of those four, unsigned |
| cpu_s, timepoints | both runs together |

The check holds when code_diff is 0 and dac_shift_pct is at most 1. The DAC currents are the voltages across
their rppd degeneration, averaged over the last 20 clocks of each run. The deck uses numerics 1 of the loop
deck (gear, 5 ns largest step) and has no second attempt, so a stop ends it with no figure.

It is not a signoff bench and runs outside CI, as a bench of the configuration for long runs
(sweeps/sdm_sweeps.toml on main, which includes signoff/sdm.toml):

    [[bench]]
    name = "slowramp"
    deck = "benches/slowramp.sp"
    post = "python3 benches/slowramp_post.py"
    minutes = 600

    signoff sim sweeps/sdm_sweeps.toml slowramp --corner tt --samples 0 -j 1 --out build/slowramp

## First run: the search finishes below the supply range

`make slowramp` (signoff sim sweeps/sdm_sweeps.toml slowramp, tt, nominal sample, schematic, cells of commit
336f496, 2026-12-20, one thread beside other work) ran through both ramps:

| figure | value |
|---|---|
| code_fast / code_slow / code_diff | 16 / 15 / -1 |
| ready_fast_us / ready_slow_us | 25.492 / 829.4 |
| dac_shift_pct | 0.0024 (idac1n -0.0003, idac2n 0.0011, idac1p -0.0024, idac2p 0.0014) |
| cpu_s / timepoints | 10,724 / 398,730 |

The DAC currents hold (slow_ramp_dac met), but the slow ramp ends one code low (slow_ramp_code missed).

**Cause.** On the 1 ms ramp the supply reads 0.966 V at 805 us, 0.972 V at 810 us and 0.995 V when ready rises
at 829.4 us, so the whole search runs below the specified 1.08 V. bias_ok's supply check trips at 0.973 to
0.990 V rising (review C4), and the logic starts the search two clocks after bias_ok plus its 16 clocks of
wait, about 7 us, during which a 1.2 V/ms ramp gains only 8 mV. The replica's decisions at that supply differ
from those at 1.2 V by enough to drop the last bit.

**A fix, built and taken out again.** Its cells are kept on the branch n1-start, not in main (below for why).
This paragraph and the two tables after the next describe the version of commit cec384b.
The supply check's trip is bound to 0.95 to 1.0 V by the project's rows, so the search's start waits
on a check of its own: a third comparator in sdm_ref (C, beside A for Iref and B for the supply) that compares
a tap at 0.481 of the switched supply with vref and so rises near 1.04 V. bias_ok becomes NOR(ka2, kb2, kc2, enb).
Once C reads high its input moves to B's falling tap, so both fall together near 0.93 V and a supply dip inside
the range does not restart the search. C is B's stage at twice the width and current (pair 16u/4u), so it is
as fast as B. On that branch the trip bench prints start_up_v, and the project rows start_trip and start_trip_mismatch hold it
between 1.03 and 1.07 V: the upper bound leaves C room to trip at the 1.08 V minimum, and the lower is what the
tt search still takes (below).

The search's decision at a low but steady supply was read on copies of the cal deck at tt with the supply
fixed (cells of commit 90eb3c5, run by hand, 2026-12-21, schematic):

| supply, V | code | held output at the first decision (code 16 on trial), mV | last decision (code 17), mV |
|---|---|---|---|
| 1.2 | 16 | +5.738 | -1.547 |
| 1.08 | 16 | +4.084 | -2.538 |
| 1.04 | 16 | +2.724 | -3.224 |

So the held output falls by about 19 uV a mV of supply near 1.1 V, and a search from 1.04 V up keeps code 16 at
tt with half its margin; at 0.97 to 0.99 V the slow ramp lost the code.

The trip bench (signoff sim trip, 2026-12-21, schematic, the supply swept at 5 mV/us, so each rising figure
carries about 12 mV of the comparators' delay):

| corner | supply check rises, V | search's check rises, V | both fall, V |
|---|---|---|---|
| tt | 0.986 | 1.056 | 0.929 / 0.930 |
| ss_1v08_0c | 0.985 | 1.058 | 0.927 / 0.928 |
| ff_1v32_70c | 0.974 | 1.053 | 0.920 / 0.920 |
| five mismatch samples a corner | 0.972 to 0.990 | 1.049 to 1.061 (3 mV sigma) | |

The cal decks, in which en rises with the supply already up, found the codes of the earlier cells (16, 6 and 30
at tt, ss_1v08_0c and ff_1v32_70c, ready at 24.32, 30.96 and 21.59 us; signoff sim cal, 2026-12-21). Power at tt
rose by 1.0 uW to 156.7 uW (make typical, 2026-12-21).

**First cut, taken out.** C's tap first sat on the vcm string, 87 length units under vcm. The trip bench read
1.054 / 1.056 / 1.041 V at tt / ss_1v08_0c / ff_1v32_70c (signoff sim trip, 2026-12-21, schematic), but the cal
deck at ss_1v08_0c, where en rises with the supply already up, gave ready at 35.26 us against the 36 us window
(no figure: "ready did not rise at least 1 us before the measurement window"). The vcm string holds 4 pF to
each rail and charges from zero after en with a time constant of about 5 us; B's tap needs 90 % of its final
value at ss_1v08_0c, C's 96 %, which is a full time constant more. C now has a string of its own with no
capacitor (2.2 MOhm, 0.54 uA at 1.2 V), which settles in well under a microsecond.

**Why it is not in main.** The CI run of commit cec384b (clean clone, 2026-12-21, these cells) ended SIGNOFF
FAIL. Three short benches that bias from the real sdm_ref found no operating point: ota1_stb at ss_1v08_0c,
code 31, ota2_stb at tt, code 0 (gmin stepping and the transient fallback failed), and noise1 at ff_1v32_70c.
These benches had been run before the change but not after it. The same run also moved the whole-chip stops
(timestep-too-small-at-clock-edges.md lists them). So main's cells went back to those of commit 90eb3c5, and
the row stays missed.

**Cause of the lost operating points, found afterwards.** On the branch (signoff sim, 2026-12-21, schematic),
the new comparator with no tap switch let all three benches find their operating points (ota1_pm 67.9 deg at
ss_1v08_0c, code 31; ota2_pm 67.5 deg at tt, code 0; noise 20.1 uV at ff_1v32_70c). So the switch to the
supply check's falling tap, on the other string, was what the solves could not get past. Commit f44bd33 on the
branch switches C instead to a high tap of its own string (0.74 of the supply), so that once started it falls
only below 0.7 V and B alone sets bias_ok's fall. With it every short bench that biases from sdm_ref ran at the
three corners with main's figures: ota1_pm 61.87, ota2_pm 58.24, rep_pm 59.52 and ref_pm 67.12 deg at worst,
noise 22.27 uV, dac_filter_shift 0.084 %, and start_trip 1.053 to 1.058 V (the trip bench no longer reads C's
fall). eld read 1.30 % at ss_1v08_0c against 0.46 % with main's cells and with the first version of the check
(the CI run of commit cec384b). That is met against 5 %, but so large a change from a comparator off the
signal path is not understood yet and comes first on the branch.

On the same cells startup ran through at all three corners: settle_us 8.57, 13.07 and 7.19 at tt, ss_1v08_0c
and ff_1v32_70c (signoff sim startup, 2026-12-21, schematic). cal found codes 16, 6 and 30 with rc_err_pct
0.50, 0.45 and 1.18 % (signoff sim cal, the same day). make typical on these cells was running when this was
written, and make slowramp had run only on the first version; neither has a result here.

**Next.** On the branch's cells: eld's change first, then the loop at every corner and the mismatch samples,
whose stops any change moves, and make slowramp.

## Cost

The first run took 10,724 s of CPU (above). The estimate made before it came from two runs of the same circuit with the same numerics on this machine, both
made while it carried other work (load average about 9 on 8 cores): the startup bench at tt (50 us with a 10
us ramp, which is the fast half of this deck) took 662 s of CPU for 22,052 timepoints, 13.2 s a simulated
microsecond, and the tt loop run 1,679 s for 164 us, 10.2 s a microsecond. The deck simulates 1,090 us, so it
needs 11,000 to 14,500 s (3 to 4 hours) of CPU under that load. Alone, where a loop run takes 607 s (3.7 s a
microsecond), it should take about 4,000 to 5,000 s. The slow run also writes a table of about 450,000 rows
(about 60 MB) into its run folder.
