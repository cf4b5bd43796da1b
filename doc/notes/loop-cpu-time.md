# Loop run: CPU time set by the transient's maximum step

**Seen.** The first loop deck (`tran 1n 148.4375u`) ran at about 560 timepoints a clock: ngspice takes the
print step as the largest internal step when none is given, so 1 ns capped every step between the clock edges.
An 8 us piece (20 clocks, start-up included) took 158 s of CPU with 11,188 accepted timepoints and
reltol = 1e-4, which puts a whole 380-clock loop run near 50 minutes: twelve loop runs would not fit CI's time.

**Cause.** A 1 ns maximum step where the integrators need about 10 ns; the points cluster at the clock edges
(the comparator's regeneration and reset), which no maximum step changes.

**Fix.** `tran 10n 148.4375u 0 10n` (later 5 ns: timestep-too-small-at-clock-edges.md) and ngspice's default reltol of 1e-3 (set in signoff/sdm.toml's [spice]):
the same 8 us piece took 41 s of CPU with 2,488 timepoints. The loop deck prints `cpu_s` and `timepoints` of
each run (ngspice's `rusage`), so the figure is measured on every CI run.
