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
before and 0.9 ns after the start of a rising clock edge. Earlier bisection pointed at the r3_cmc resistors of
sdm_ref, but r3_cmc returns no NaN. A debug build of ngspice was not tried.

**What the decks do.** The loop, cal and startup decks run their transient once, with numerics 1. The table
lists the numerics that were tried as reruns of a stopped transient (runs below). The decks carried such a
rerun for a while; it was taken out again because signoff voids a run whose log holds the stopped attempt
(below), so a rerun gave no value and only cost CPU in CI.

| numerics | solver | largest step | other options |
|---|---|---|---|
| 1 | default (Sparse 1.3) | 5 ns | gear, pivrel 1e-2, pivtol 1e-15, cshunt 1e-15, trtol 1 (forced by the XSPICE bridges) |
| 2 | KLU | 5 ns | as 1 |
| 3 | KLU | 4 ns | as 1 |

Numerics 1 are those of the first whole-chip decks, so a run that finishes with them is the same run as
before, step for step (the runs below show it). KLU changes only the rounding of each solution, and 4 ns only
the grid; each moves a stop (C3 saw KLU run through the ff_1v32_70c stop). Whether they keep the behaviour is
not shown yet (see the ff_1v32_70c run below). KLU also finds the operating point at ss_1v08_0c, vin_fs=0,
where gmin and source stepping fail with the default solver. A `.nodeset` on the comparator's latch found it
as well, but moved the tt operating point by up to 0.18 mV, so it was not kept.

**Cheaper numerics stop more often.** A larger step or `set xtrtol=7` made every tt run stop, most within 50
us (loop-cpu-time.md has the list): the stop rate grows with the step size and with trtol. The clock as a B
source without breakpoints stopped at 5.5 us, and trap stopped even at 5 ns.

**Signoff voids a retried run.** signoff reads any line such as `doAnalyses: TRAN: Timestep too small` or
`Error: Transient op failed` in a run's log as an ngspice error and voids the run, also when a later attempt
in the same deck finished and printed its figures. So a run that needed numerics 2 or 3 gives its figures in
its run folder (run.log and the post script's output) but no value in signoff, and its row keeps a 'tool:'
reason. The stopped attempt's output could be sent to a file of its own (`tran ... >& file`) so that the log
holds only the attempt that made the figures; that would hide a stop from signoff, so the decks do not do it.

**Reproducer.** The ff_1v32_70c, vin_fs=-0.5 stop at 12.2098 us belonged to the circuit of 2026-12-19; the
same run went through in the CI run of commit 90eb3c5. The smallest stop we have run twice is the cal deck at
tt, mismatch sample 3, on the cells of commit 90eb3c5 (the CI run's run folder cal/tt_sample_3). Its deck
as signoff wrote it, and a copy whose tran line ends at 17u instead of 40u, both stopped with `Timestep too
small; time = 1.68972e-05, timestep = 6.25e-21: cause unrecorded` after 234 and 235 s of CPU (ngspice run
by hand on that folder with signoff's .spiceinit, one thread, 2026-12-20). So the grid up to the stop does
not depend on the end time, and a 17 us deck is the reproducer. To make it again: check out 90eb3c5, `make
cosim`, `signoff sim signoff/sdm.toml cal --corner tt --samples 3 --out build/repro`, then run the sample 3
folder's run.sp with its tran line ending at 17u. Any change of the cells moves the stop, so on a later
commit the same command may run through.

## Runs of 2026-12-20

All schematic, `signoff sim signoff/sdm.toml loop` (or cal) with the decks of this note, on a machine shared
with other work. A stop is given as the time at which the attempt ended.

| run | numerics 1 | numerics 2 (KLU, 5 ns) | numerics 3 (4 ns) | figures |
|---|---|---|---|---|
| loop tt, vin_fs=+0.5 | ran through | | | numerics 1: code 16, ready 25.102 us, bits_mean 0.507812, 129.301 uW, 71,377 timepoints |
| loop ff_1v32_70c, vin_fs=-0.5 | 12.2098 us | 65.53 us | ran through (default solver) | numerics 3: code 15, ready 21.195 us, bits_mean -0.5, 161.223 uW; cpu_s 3,078.9 over the three attempts |
| loop ss_1v08_0c, vin_fs=0 | no operating point | 43.07 us | ran through (KLU) | numerics 3: code 5, ready 34.477 us, bits_mean 0.007812 (0.78125 %FS), 102.896 uW; cpu_s 2,955.3 over the three attempts |
| loop_mismatch tt sample 2, vin_fs=+0.5 | 73.147 us | 44.63 us | 54.01 us (default solver) | none |
| loop_mismatch tt sample 3, vin_fs=+0.5 | 124.71 us | 105.18 us | 64.94 us (default solver) | none |
| loop tt, vin_fs=0, numerics 2 alone (KLU as the first attempt) | | ran through | | code 16, ready 25.492 us, bits_mean 0.007812, 129.380 uW, 75,367 timepoints, cpu_s 1,501.5 |
| cal tt | ran through | | | code 16, rc_err_pct 0.1552, ready 25.492 us, 20,133 timepoints |
| startup tt | ran through | | | settle_us 11.986, 22,052 timepoints |
| cal ff_1v32_70c | ran through | | | code 30, rc_err_pct 0.5301, ready 20.805 us, held1 +108.4 mV |

The tt loop run with numerics 1 matched the deck of main at every one of its 71,377 timepoints; only the last
point differed (164.062 against 164.0625 us, from an end time that had passed through a control variable, now
written out in the tran line). The tt runs at -0.5 and 0 were not run again: numerics 1 is the deck of main
step for step, which gave code 16, ready 25.102 and 25.492 us, bits_mean -0.50781 and 0.007812, 129.301 and
129.384 uW. The tt cal and startup runs gave exactly the figures of the decks of main (code 16, rc_err_pct
0.1552, held outputs 5.438 to -47.447 mV; settle_us 11.9857). Sample 1 of loop_mismatch was left out for time;
it ran through with numerics 1 on 2026-12-19.

At ff_1v32_70c, vin_fs=-0.5 the run that finished with numerics 3 found code 15, where the sign-off run of
2026-12-19 found 30 at that corner (cal, and loop at the other inputs), and the cal deck found 30 again with
numerics 1 (above), its first decision 108 mV clear of the threshold. Ready also came one clock later (21.195
against 20.805 us). So that attempt did not repeat the circuit's behaviour, and a figure made with numerics 2
or 3 is not proven in general. Numerics 2 alone at tt, vin_fs=0 gave the figures of the deck of main (code 16,
the same ready time and bits_mean, power within 0.01 %); the other two tt inputs with numerics 2, and numerics
3 at tt, were not run for lack of time, and the 4 ns run at ff_1v32_70c (default solver, see below)
disagreed. At ss_1v08_0c,
vin_fs=0 the run that finished with numerics 3 did agree with the corner's figures of 2026-12-19 (code 5,
ready 34.5 us, 102.8 uW). Until both are shown at tt, a run's `numerics` line says whether its figures are
those of the deck of main.

Numerics 3 of the two runs marked "default solver" had a fault since mended: the reset before it dropped KLU,
so it ran with the default solver on the 4 ns grid.

## rshunt = 1e12 on the stopped runs of the CI run of commit 90eb3c5

A 1 TOhm shunt from every node to ground (`.options rshunt=1e12` beside the deck's options) ran the 17 us
reproducer above through, and so did KLU (220 s of CPU against 235). On the CI run's three stopped loop decks,
run by hand with the same change (2026-12-20, schematic, one thread each):

| run | numerics 1 in CI | with rshunt = 1e12 |
|---|---|---|
| ff_1v32_70c, vin_fs = 0 | 105.764 us | 105.764 us, the same point |
| ss_1v08_0c, vin_fs = +0.5 | 102.446 us | ran through: code 6, ready 30.570 us, 0.78125 %FS, 123.8 uW, 2,332 s |
| tt sample 1, vin_fs = +0.5 | 54.788 us | 152.053 us |

The shunt moves a stop or removes it, as every change of numerics does, and leaves one exactly in place, so
it is not a fix and the decks do not carry it. The ss run's code and ready time equal those of the CI's other
two ss_1v08_0c inputs (code 6, 30.570 and 30.961 us).

## KLU alone on the tt decks of the CI run of commit 90eb3c5

The three tt loop decks of that CI run with `.options klu` added (run by hand, one thread each, three at once,
2026-12-20, schematic), against the same decks with the default solver in CI:

| vin_fs | default solver (CI) | KLU |
|---|---|---|
| -0.5 | code 16, ready 24.3205 us, -0.507812, 155.716 uW | stopped at 89.5534 us (timestep too small) |
| 0 | code 16, ready 24.3204 us, 0.000000, 155.791 uW, 2,200 s | code 16, ready 24.3204 us, 0.000000, 155.790 uW, 2,201 s, 74,757 timepoints |
| +0.5 | code 16, ready 24.3205 us, 0.507812, 155.716 uW, 2,069 s | code 16, ready 24.3205 us, 0.507812, 155.716 uW, 2,048 s, 71,313 timepoints |

Where KLU runs through it repeats the default solver's figures, and on the schematic it costs the same. It
stops a tt run that the default solver runs through, so it is no safer, and the decks keep the default solver.

## A tt run stopped by a small change of the cells

The CI run of commit 13f489c had two cell changes against 90eb3c5: sdm_int1's input pair with the drawn
fingers (ng = 12 of 12.5 um) and the replica comparator's clocked tail at 1u/4u. Its tt loop at vin_fs = -0.5
stopped at 16.1159 us with `Timestep too small ... trouble with node "vip"`, about 8 us before the search
ends. The cells of 90eb3c5 ran the same deck through in two CI runs. The pair's junctions moved by a few fF
and the comparator belongs to the replica, so we read this as the known stop moved by a change of the matrix;
the run was not traced to show it. The CI run was stopped there and
main's cells went back to those of 90eb3c5, because loop_typical and power at tt have no pending row.

## The search's supply check moves the stops again (2026-12-21)

sdm_ref gained a third comparator for the search's start (slow-supply-ramp.md): 16 MOS and a 2.2 MOhm string.
With it, and every other cell as in commit 90eb3c5, the decks below stopped (signoff sim, one thread each,
beside other work, schematic); every other whole-chip run of the sign-off that has no pending row ran through:

| run | stop | the other runs of the same bench |
|---|---|---|
| loop tt, vin_fs = 0 (make typical) | 124.319 us, "cause unrecorded" | -0.5 and +0.5: code 16, ready 24.3204 us, 0.78125 %FS each, 156.688 uW |
| startup ff_1v32_70c | 15.1785 us, "trouble with node vref" | tt 8.56 us, ss_1v08_0c 13.06 us |
| cal at tt, ss_1v08_0c, ff_1v32_70c | none | codes 16, 6, 30 |

An earlier cut of the same check (its tap on the vcm string) stopped the tt loop at vin_fs = -0.5 (71.58 us)
and, with the replica comparator's weak tail added, at +0.5 (155.18 us, "trouble with node vref"). So the stops
remain a property of the numerics that any change of the matrix moves, not of one block.

The two stopped decks were run again by hand with `.options klu` added (numerics 2, one thread each, 2026-12-21):
startup at ff_1v32_70c ran through with settle_us 7.1891 (the earlier cells gave 7.19 us) in 683 s of CPU,
and the tt loop at vin_fs = 0 stopped at 70.0223 us. Its log shows how far the failed attempt ran away: just
before the stop every r3_cmc resistor of sdm_ref, the DACs and sdm_int2 warns that its terminal voltage
exceeds the model's vmax, so the iterate had left the circuit's range everywhere at once, not at one node. These cells were taken
out of main again for another reason (three short benches found no operating point with them,
slow-supply-ramp.md), so the rows keep the runs of the earlier cells. In the CI run of commit cec384b, with
these cells, the tt loop at vin_fs = 0 (124.319 us), the loop at ff_1v32_70c with vin_fs = 0, startup at
ff_1v32_70c (15.1785 us) and cal sample 1 at tt (20.41 us) stopped.

## OTA1's Miller capacitor moves the stops (2026-12-22)

Raising OTA1's Cc from 0.83 pF (ota1-margin-fast-cold.md) changed no operating point, and still moved the
stops into other decks. All runs schematic, on the decks of this note's numerics (the clock-edge grid, trtol 1
through the search, xtrtol 7 after ready):

| Cc | deck | stop | the other whole-chip runs |
|---|---|---|---|
| 0.83 pF | CI run of commit ba5f9d8 | none | twelve loop, eight cal and three startup runs through |
| 0.90 pF | cal at ss_1v08_0c | 2.06176 us, 8.6 ns after the fifth rising clock edge, "cause unrecorded" | cal at tt and ff_1v32_70c and startup at all three corners through |
| 0.89 and 0.91 pF | cal at ss_1v08_0c | none | |
| 0.91 pF | CI run of commit f69eb63: loop at ff_1v32_70c, vin_fs = -0.5 and 0 | 130.765 and 126.077 us, "cause unrecorded" | the other ten loop runs, eight cal and three startup runs through |

The two stopped loop decks were run again by hand, with signoff's start-up file, with one change: after ready
they keep trtol 1 and the falling-edge grid, as through the search (candidate H1 of the stop protocol). Both ran
through with code 30 and means of exactly -0.5 and 0 (0 %FS), 194.3 and 194.5 uW, in 1,044 and 1,072 s of CPU
(the loop runs of that CI run that went through took 878 to 946 s; not side by side). So the loop works at that corner and only the decks' cheaper
numerics after ready stop; the loop row keeps a 'tool:' reason in signoff/pending.

**Reproducer.** On commit f69eb63 or later with the same cells, `make cosim`, then `signoff sim
signoff/sdm.toml loop --corner ff_1v32_70c --at vin_fs=-0.5 --samples 0 --out build/repro`. ngspice is
deterministic, so the run stops at 130.765 us, as it did in the CI run (checked in the working clone on
2026-12-22: 638 s of wall time, beside a whole CI run); any change of the cells or numerics may move the
stop.

## Runs of 2026-12-22, commit 6c60fd8

The CI run of commit 6c60fd8 (OTA1's lead capacitors 160 fF, the reference's nulling resistor 56 kOhm, clean
clone, beside other work) lost two of its twelve loop runs: ss_1v08_0c, vin_fs = 0 at 6.0518 us, just after
bias_ok rose and before the search, and ff_1v32_70c, vin_fs = 0 at 129.983 us, inside the 256-bit window. The cal
and startup runs all ran through. Copies run by hand with signoff's start-up file, schematic:

- The ss deck with its tran line ending at 10u stopped at the same 6.0518 us (113 s of CPU). With XRZ at its
  earlier 62 um, or at 54 um, the same 10 us copy ran through. From 4 us to the stop, the reference's pg, o1, x,
  nb1, pb1 and vcm stayed within 10 mV of the run with 62 um.
- The whole ss deck with KLU ran through: code 6, ready at 27.84 us, mean -0.0078 (0.78125 %FS), 123.86 uW,
  1,560 s of CPU.
- The whole ff deck keeping trtol 1 and the falling-edge grid after ready ran through: code 30, ready at
  20.02 us, mean 0 exactly, 194.49 uW, 2,150 s of CPU.

Both copies ran beside the CI run on the same machine, so their CPU is not comparable with the CI run's loop
runs (1,817 to 1,966 s there).
