# Whole-chip deck numerics: a clock-edge grid and a switch at ready

The cal, loop and startup decks now run their transient on a clock-edge grid (benches/edge_grid.sp). Two PWL
sources, each with only a 1 MOhm load, put breakpoints through every rising (Vgridr) and every falling (Vgridf)
edge of the loop clock, as in the review's candidate H1. The transient has a 48.8 ns largest step. ngspice cuts
the step after a breakpoint to a tenth of the distance to the next one, so both comparators' regeneration is
crossed in steps of 10 to 50 ps while the step between edges grows to 48.8 ns.

The search runs with trtol = 1, which the XSPICE bridges force. When ready rises, a `stop when` returns to the
control section, which switches the falling-edge grid off (the replica is idle after ready), sets
`xtrtol = 7` and resumes. ngspice copies the options into the circuit again at every resume, so the new trtol
holds from there on. The largest step of a tran cannot be changed on resume, which is why fine steps come from
breakpoints and not from tmax. The cal deck goes back to trtol = 1 at 35.5 us, and a third source (Vwin) puts a
breakpoint every 10 ns over its measurement window, so the test sine sees steps of 4 ns or less.

## Candidates

| name | numerics |
|---|---|
| Z | the decks of commit b7b7991: gear, 5 ns largest step, trtol 1 throughout |
| I1 | the H1 grid through both edges for the whole run, 48.8 ns; trtol 1 until ready, then xtrtol = 7 |
| I2 | as I1, with the falling-edge grid switched off at ready (committed) |
| I3 | as I2, with a sparser rising-edge grid after ready (breakpoints at 0.25, 0.5, 0.75, 1, 2 and 5 ns into the edge, and 5 and 1 ns before it) |

The control section of I2's loop deck:

    stop when v(ready) > 0.8
    tran 5n 164.0625u 0 48.8n
    let tnow = time[length(time) - 1]
    if tnow < 164e-6
    delete all
    alter vgridf pwl = [ 0 0 1 0 ]
    set xtrtol=7
    resume
    end

The cal deck adds a second stop at 35.5 us, after which it runs `delete all`, `unset xtrtol` and `resume`.
I3 adds, beside the alter of Vgridf:

    alter vgridr pwl = [ 0 0 0.25n 1 0.5n 0 0.75n 1 1n 0 2n 1 5n 0 385.625n 1 389.625n 0 390.625n 0 ]

The ready threshold of 0.8 V lies above the bridges' undefined level (vdd/2, at most 0.66 V) and below the
high level at every corner.

## Stop protocol on the cal deck

Six whole-chip cal decks of 40 us, schematic, cells of commit b7b7991. The Z decks were made and run by
`signoff sim signoff/sdm.toml cal --corner tt --samples 3 -j 2` (and `--corner ss_1v08_0c` and
`--corner ff_1v32_70c` with `--samples 0`, one each); the I1 and I2 decks are copies of those run folders with
the deck lines above, run by hand with signoff's start-up file. All on 2026-12-21 on this machine, at most three
of ours at once beside other work (load average 7 to 10 on 8 cores). CPU is ngspice's user time (cpu_s of
cal_post.py). Held outputs are held1 to held5 of cal_post.py, in mV.

| deck | Z | Z: CPU, s | Z: code; held1..held5; rc_err % | I2 | I2: CPU, s | I2: code; held1..held5; rc_err % | largest move, mV | CPU I2/Z |
|---|---|---|---|---|---|---|---|---|
| tt | ran through | 848 | 16; 5.728, -47.068, -22.157, -8.636, -1.543; 0.65 | ran through | 792 | 16; 5.891, -47.115, -22.216, -8.704, -1.600; 0.33 | 0.163 | 0.93 |
| tt, sample 1 | ran through | 803 | 18; 15.806, -37.247, -12.210, 1.399, -5.834; 3.23 | ran through | 802 | 18; 15.950, -37.307, -12.296, 1.322, -5.938; 3.39 | 0.144 | 1.00 |
| tt, sample 2 | ran through | 816 | 16; 4.624, -48.068, -23.230, -9.673, -2.635; 0.63 | ran through | 819 | 16; 4.790, -48.105, -23.286, -9.769, -2.723; 0.21 | 0.166 | 1.00 |
| tt, sample 3 | stopped at 16.897 us |  | first decision 1.834 | ran through | 840 | 16; 1.996, -50.886, -26.062, -12.579, -5.503; 0.23 | 0.162 (first decision) |  |
| ss_1v08_0c | ran through | 730 | 6; -77.545, -16.236, 18.971, 0.409, -8.665; 0.49 | ran through | 853 | 6; -77.466, -16.254, 18.935, 0.328, -8.714; 0.80 | 0.081 | 1.17 |
| ff_1v32_70c | ran through | 684 | 30; 108.734, 43.918, 16.638, 3.933, -2.383; 1.52 | ran through | 752 | 30; 108.914, 43.806, 16.564, 3.844, -2.437; 0.20 | 0.180 | 1.10 |

| candidate | CPU a cal deck against Z | stopped | largest held-output move | decisions |
|---|---|---|---|---|
| Z | 684 to 848 s | 1 of 6 (sample 3 at 16.897 us) | | |
| I1 | 1.11 (tt only) | 0 of 1 | 0.174 mV | equal |
| I2 | 0.93 to 1.17 | 0 of 6 | 0.180 mV (ff_1v32_70c) | equal at every deck |
| I3 | not run on cal | | | |

I1 at tt, nominal: through, code 16, held outputs 5.902, -47.109, -22.216, -8.709, -1.604 mV (largest move
0.174 mV), rc_err 0.35 %, 938.6 s (1.11 of Z). I1 and I2 differ only after ready, so their searches are the
same except for rounding (I1's grid was one source, I2's two).

Sample 3 stops under Z at 16.897 us, as in the review; its first decision (16.313 us) held 1.834 mV under Z
and 1.996 mV under I2. Its other decisions have no reference.

## Loop decks at tt

The loop deck of commit b7b7991 at vin_fs = 0 was made and run by `signoff sim signoff/sdm.toml loop --corner tt
--samples 0 --at vin_fs=0 -j 1`; the other decks are hand-run copies of its run folder (vin_fs changed in
signoff's two `.param vin_fs` lines for +0.5). Same day, same load as above. Z and I2 at vin_fs = 0 ran side
by side (started 2.5 min apart); I3 and I2 at +0.5 ran after them, beside cal decks of ours. The Newton
iterations (ngspice's rusage) do not depend on the load, so they compare the runs better than cpu_s. Z at +0.5
was not run again; the review's figures for the same deck are code 16, ready 24.3205 us, 0.507812, 155.72 uW
and v1 and v2 peaks of 0.59 and 0.65 V, and I2's mean is one bit (0.0078) from its mean.

| deck | code | ready, us | bits_mean | power, uW | v1, v2 peak, V | cpu_s | timepoints | Newton iterations |
|---|---|---|---|---|---|---|---|---|
| Z, vin_fs = 0 | 16 | 24.3204 | 0.000000 | 155.791 | 0.512, 0.246 | 1979 | 74,755 | 309,054 |
| I2, vin_fs = 0 | 16 | 24.3204 | 0.000000 | 155.766 | 0.511, 0.243 | 1566 | 61,083 | 231,570 |
| I3, vin_fs = 0 | 16 | 24.3204 | 0.000000 | 155.764 | 0.511, 0.243 | 1347 | 48,735 | 200,716 |
| I2, vin_fs = +0.5 | 16 | 24.3204 | 0.500000 | 155.715 | 0.582, 0.638 | 1491 | 60,017 | 222,589 |

## Where the points go

Timepoints a clock in the runs above (from the wave files, schematic):

| run | search | after ready |
|---|---|---|
| Z, cal tt | 206 | 174 |
| I1, cal tt | 277 | 187 |
| Z, loop tt, vin_fs = 0 | 205 | 173 |
| I2, loop tt, vin_fs = 0 | 272 | 123 |
| I3, loop tt, vin_fs = 0 | 272 | 89 |

In I2's loop run, after ready, 76 of the 123 points a clock lie in the first 5 ns of the rising edge (38 of
them between 0.2 and 1 ns), 18 in the falling edge, which the clock source's own breakpoints refine, and about
20 between the edges. So the grid, not the truncation error, sets the cost: the search costs more than under
Z, and xtrtol = 7 saves only where the grid leaves room. I1's cal measurement window ran at 396 points a clock
against Z's 175.

The search alone (24.3 us at 272 points a clock, about 4 iterations a point) takes about a fifth of Z's
iterations for a whole loop run. A loop run at half of Z's CPU therefore needs the 140 us after ready at about
60 points a clock, or a cheaper grid through the search as well.

## Proposal

We propose I2 as committed. On the protocol it ran every deck through, the one that stops under Z among them,
kept every decision and every held output within 0.18 mV, and kept the tt loop's code, ready time, mean and
power (power within 0.02 %). It misses the CPU aim: a loop run took 0.79 of Z's CPU side by side (0.75 of its
Newton iterations), and a cal run 0.93 to 1.17. It brings no gain on cal, whose 40 us are mostly the search.

The aim of 0.5 needs fewer breakpoints after ready, where only the loop comparator decides. I3 is one such
grid: its one loop run kept code, ready, mean and power (155.764 against 155.791 uW) at 0.65 of Z's
iterations and 0.68 of its CPU, still above the aim, and its stop rate is not known. A sparser grid needs the
stop protocol on loop-length decks (the cal deck spends only 15 us after ready) before it is trusted, since E and F in the
review, which refine less of the edge, stopped 1 and 2 of 6 decks.

cal's rc_err_pct moved under I2 by 0.16 to 1.32 points (0.20 against 1.52 % at ff_1v32_70c, 0.80 against 0.49 %
at ss_1v08_0c), far more than the 0.1 % that a candidate should keep. Both the fine 10 ns window grid and Z's 5 ns steps are estimates of the same
figure; which one is closer was not checked. The cal bench's measurement is being replaced, and its new window
should get a grid of its own in the same way.

## Not run

- The stop protocol for I1 (tt nominal only) and I3 (none).
- Z loop decks at vin_fs = -0.5 and +0.5 side by side, and I2 at vin_fs = -0.5.
- The loop decks that stopped in CI (ff_1v32_70c vin_fs = 0, ss_1v08_0c vin_fs = +0.5, loop_mismatch sample 1).
- startup.sp with the new numerics, at any corner. It carries the same switch at ready; its settling figures
  come from the supply ramp and the search, before ready.
- The committed decks through `signoff sim`: the runs above are hand-run copies with the same lines; the
  committed decks place the grid sources in the same order among the elements.
- slowramp.sp keeps its 5 ns numerics.

## The cal deck of the loop's own integrators

The cal deck that measures the loop's own integrators (doc/notes/cal-on-the-loop-integrators.md) takes the
same numerics. Its window runs from 34.08 to 46.58 us, so the deck goes back to trtol = 1 at 34 us and Vwin
puts a breakpoint every 10 ns from there to the end. The protocol above was run on the earlier deck with the
copies; it has not been run on this deck yet.
