# Loop run: CPU time set by the transient's maximum step

**Seen.** The first loop deck (`tran 1n 148.4375u`) ran at about 560 timepoints a clock: ngspice takes the
print step as the largest internal step when none is given, so 1 ns capped every step between the clock edges.
An 8 us piece (20 clocks, start-up included) took 158 s of CPU with 11,188 accepted timepoints and reltol =
1e-4, which puts a whole 380-clock loop run near 50 minutes: twelve loop runs would not fit CI's time.

**Cause.** A 1 ns maximum step where the integrators need about 10 ns; the points cluster at the clock edges
(the comparator's regeneration and reset), which no maximum step changes.

**Fix.** `tran 10n 148.4375u 0 10n` (later 5 ns: timestep-too-small-at-clock-edges.md) and ngspice's default
reltol of 1e-3 (set in signoff/sdm.toml's [spice]): the same 8 us piece took 41 s of CPU with 2,488
timepoints. The loop deck prints `cpu_s` and `timepoints` of each run (ngspice's `rusage`), so the figure is
measured on every CI run.

## Cheaper numerics against the 40 % aim (2026-12-20)

We looked for numerics that bring a loop run to 40 % of the CPU of the 5 ns deck. None was found that also
runs through, so the deck keeps its 5 ns numerics as its first attempt and the aim is not met.

**Where the points are.** The 5 ns deck at tt, vin_fs = +0.5 (schematic, `signoff sim signoff/sdm.toml loop
--corner tt --at vin_fs=0.5`, deck of main) took 165 accepted timepoints a clock once the loop runs (40 to 164
us). About 72 of them are capped at 5 ns between the edges, 46 lie inside the two 1 ns clock edges, and the
rest in the 20 ns after each edge. A fifth of all attempted points were rejected, and each accepted point took
4.1 Newton iterations.

**Reference runs.** The deck of main at tt, three inputs, three runs at once on a machine shared with other
work (load average 8 to 9 on 8 cores):

| vin_fs | code | tready, us | bits_mean | power, uW | cpu_s | timepoints |
|---|---|---|---|---|---|---|
| -0.5 | 16 | 25.102 | -0.50781 | 129.301 | 2244.3 | 71,371 |
| 0 | 16 | 25.492 | 0.007812 | 129.384 | 2406.0 | 75,394 |
| +0.5 | 16 | 25.102 | 0.50781 | 129.301 | 2217.4 | 71,377 |

The same run alone took 607 s (README), so the shared machine cost about 3.7 times the CPU per run. The
branch's deck, whose first attempt has these numerics, gave the same 71,377 timepoints and figures at +0.5
with 1,679 s under a lighter load. Figures below compare runs made under the same load, and timepoints and
iterations, which load does not change.

**What was tried.** Each variant ran at tt, vin_fs = +0.5, until it stopped with "timestep too small". CPU and
timepoints are those of the stopped attempt against the 5 ns deck's up to the same time (scaled from its table
of timepoints and its whole-run CPU):

| numerics (gear unless named) | stopped at, us | timepoints | CPU |
|---|---|---|---|
| 48.8 ns largest step, `set xtrtol=7` | 32.13 | 36 % | 74 % |
| 48.8 ns, trtol left at 1 | 39.55 | 71 % | 84 % |
| 97.7 ns, xtrtol = 7 | 48.93 | 33 % | 61 % |
| 24.4 ns, xtrtol = 7 | 149.32 | 38 % | 59 % |
| 5 ns, xtrtol = 7 | 19.24 | 70 % | 75 % |
| 48.8 ns, xtrtol = 7, a separate source with breakpoints 5 ns before each clock edge | 149.71 | 47 % | 63 % |
| as above, the source's 5 ns ramp ending on the clock edge | 14.94 | 40 % | 54 % |
| trap, 48.8 ns, xtrtol = 7 | 10.26 | 27 % | 53 % |
| trap, 24.4 ns, xtrtol = 7 | 33.30 | 29 % | 39 % |
| trap, 5 ns, trtol 1 | 12.99 | 86 % | 106 % |
| 48.8 ns, xtrtol = 7, the clock as a B source of the same waveform (no breakpoints) | 5.53 | | |

The larger steps cut the timepoints to about a third but raise the Newton iterations per point (14.6 against
4.1 with 48.8 ns and xtrtol = 7), so CPU falls only to 53 to 84 %. Every one of these stopped at tt, where the
5 ns deck runs through at all three inputs, and most stopped in the first 50 us: the stop rate grows with the
step size and with trtol. The one trap variant under 40 % stopped at 33 us.

**Where that leaves the run.** A loop run keeps the 5 ns grid: 607 s alone on this machine. Eight at once on
its 8 cores took 1,300 to 1,456 s each (the sign-off run of 2026-12-19), and three or four at once beside
other work 2,200 to 2,400 s. Two at once on a 2-core machine of this machine's speed should take about 700 to
900 s each with two physical cores, and nearer 1,300 s if the two cores share one physical core, as the eight
here appear to. That is an estimate from these runs, not a measurement. The bench's `minutes` (100) allows a
machine three times slower for a run that needs all three attempts (5 ns, KLU, 4 ns).

## What a run costs, and what two cores would take (2026-12-20)

The loop deck's first 10 us at tt, vin_fs = +0.5 (the CI run's deck of commit 90eb3c5 with its tran line
ending at 10u, ngspice by hand with signoff's .spiceinit, one thread) took 95 s of CPU alone, 125 and 131 s
two at once, and 92 to 97 s each eight at once. So a run's CPU hardly depends on how many run beside it on
this machine, and the spread between those runs (about 30 %) is the host's, not ours. The CI's loop runs
(1,821 to 2,308 s each) are therefore what a run costs, and a 2-core machine of this speed needs about half of
CI's CPU as wall time: 31,518 s / 2, about 263 min, against 100. This is an estimate, not a 2-core run.

The same piece with ngspice's default of threads (no num_threads = 1) took 58 s of wall time and 114 s of CPU:
two threads, less wall time and more CPU, so threads do not help a 2-core machine that runs two decks at once.
KLU took 92 s against 102 s for the default solver side by side (10 %).

Of the 95 s, 78 s went to loading the matrix (device evaluation), 8 s to factoring and 2 s to solving, for
18,447 iterations on 4,274 accepted timepoints: about 4.2 ms an iteration for 1,053 device instances (484
PSP103 MOS, 87 rppd, 482 cap_cmim). The run alone at 607 s in the first part of this note was an earlier circuit
(148.4 us deck, before every bank unit became its own instance) at 9.3 ms a timepoint; today's circuit takes
about 22 ms a timepoint. Without a cheaper step grid
(above), only fewer devices to evaluate would bring CI near 100 min on two cores, and R14 stays open.
