# Whole-chip transients stop with "timestep too small" at a clock edge

**Seen.** The loop, cal and startup decks (whole modulator with the logic in d_cosim, schematic) stop at a
rising clock edge with `Timestep too small ... timestep = 6.25e-21` (or similar) and a varying "trouble with
node" (vref, clk, xtop.xcore.xint1.xota.enb, or "cause unrecorded"). A given deck stops at the same edge on
every run, since ngspice is deterministic; a change of the saved vectors, the options or the step grid moves
the stop to another edge or removes it. The sign-off run of 2026-12-19 lost 4 of its 12 loop runs this way:
ff_1v32_70c vin_fs=-0.5 at 12.21 us, the tt mismatch samples 2 and 3 (vin_fs=+0.5) at 73.1 and 124.7 us, and
ss_1v08_0c vin_fs=0, whose transient operating point was not found.

**Cause.** Not found. Traced on a copy of the loop deck at ff_1v32_70c, vin_fs=-0.5: 0.435 ns into the edge,
v2n wanders for 26 Newton iterations, then runs away to megavolts; PSP103 returns NaN there, and every shorter
retry starts from that NaN iterate instead of the last accepted point. The stops we saw fall between 0.05 ns
before and 0.9 ns after the start of a rising clock edge. Earlier bisection pointed at the r3_cmc resistors
of sdm_ref, but r3_cmc returns no NaN. A debug build of ngspice was not tried.

**What the decks do.** The loop, cal and startup decks run their transient with numerics 1 and check that it
reached its end time. If it stopped, or found no operating point, the deck runs it again from the start with
numerics 2, then numerics 3, and prints `numerics = N` for the attempt that made its figures. `cpu_s` and
`timepoints` add up every attempt.

| numerics | solver | largest step | other options |
|---|---|---|---|
| 1 | default (Sparse 1.3) | 5 ns | gear, pivrel 1e-2, pivtol 1e-15, cshunt 1e-15, trtol 1 (forced by the XSPICE bridges) |
| 2 | KLU | 5 ns | as 1 |
| 3 | KLU | 4 ns | as 1 |

Numerics 1 are those of the first whole-chip decks, so a run that finishes with them is the same run as
before, step for step: the tt runs at -0.5, 0 and +0.5 give the same code (16), ready time, bits and power as
the deck of main. KLU changes only the rounding of each solution, and 4 ns only the grid; each moves a stop
(C3 saw KLU run through the ff_1v32_70c stop). KLU also finds the operating point at ss_1v08_0c,
vin_fs=0, where gmin and source stepping fail with the default solver. A `.nodeset` on the comparator's
latch found it as well, but moved the tt operating point by up to 0.18 mV, so it was not kept.

**Cheaper numerics stop more often.** A larger step or `set xtrtol=7` made every tt run stop, most within
50 us (loop-cpu-time.md has the list): the stop rate grows with the step size and with trtol. The clock as a
B source without breakpoints stopped at 5.5 us, and trap stopped even at 5 ns.

**Signoff voids a retried run.** signoff reads any line such as `doAnalyses: TRAN: Timestep too small` or
`Error: Transient op failed` in a run's log as an ngspice error and voids the run, also when a later attempt
in the same deck finished and printed its figures. So a run that needed numerics 2 or 3 gives its figures in
its run folder (run.log and the post script's output) but no value in signoff, and its row keeps a 'tool:'
reason. The stopped attempt's output could be sent to a file of its own (`tran ... >& file`) so that the
log holds only the attempt that made the figures; that would hide a stop from signoff, so the decks do not
do it.

**Reproducer.** benches/loop.sp with `set tstop = 13u` and `set tdone = 12.99u`, run as
`signoff sim signoff/sdm.toml loop --corner ff_1v32_70c --samples 0 --at vin_fs=-0.5`, stops with numerics 1
at 12.2098 us (about 3 minutes of CPU), then goes on with KLU.

## Runs of 2026-12-20

RESULTS
