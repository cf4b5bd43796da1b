# Whole-chip transients stop with "timestep too small" at a clock edge

**Seen.** The loop, cal and startup decks (whole modulator with the logic in d_cosim, schematic, tt) stopped
at a rising clock edge after 5 to 115 clocks with `Timestep too small ... timestep = 1.25e-20` and a varying
"trouble with node" (vip, vref, clk, ap, or "cause unrecorded"). A given deck stops at the same edge on every
run (the simulation is deterministic); a change of the saved vectors, the options or the clock's delay moves
the stop to another edge or removes it.

**What was run.** On copies of the cal deck (stop at 12.2094 us, about 90 s of CPU) and of the same deck with
the logic replaced by fixed sources (stop 0.47 ns into the edge at 2.83484 us):
- no effect, or only a move to another edge: reltol 1e-4, method trap, maxord 1, rshunt 1e12, gmin 1e-10,
  itl4 100, minbreak, KLU, pivrel 1e-2 with pivtol 1e-15, hysteresis and input_load 0 on the logic's bridges,
  1 ns bridge edges, a 2 ns clock edge, a sine clock, cshunt 1e-15;
- with the comparator's clock held low the deck ran through; with the replica's search replaced by the
  override it ran through; neither is the circuit under test.
- With `set ngdebug` and a nodeset, the run reported `node vref is nan` before it stopped: one Newton attempt
  returns NaN, and no smaller step at that time point recovers from it. The printed 1.25e-20 is delmin/8
  (delmin = 1e-11 * tmax), the last try of every failed point; the node name is left over from an earlier check.

**Cause.** Not found. Two forms were seen: 0.35 to 0.6 ns into a clock edge as the comparator's clock buffer
switches (also with no XSPICE element in the deck), and exactly at a clock breakpoint one clock after the
replica enters reset. The kit's devices are OSDI models (PSP 103, r3_cmc); which device returns the first NaN
was not traced, and a debug build of ngspice was not tried.

**What the project does.** The whole-chip decks (loop, cal, startup) run with
`.options method=gear pivrel=1e-2 pivtol=1e-15 cshunt=1e-15` and a 5 ns largest step (`tran 5n T 0 5n`);
cshunt puts 1 fF on every node, which is of the order of the wiring the schematic leaves out. With these,
the loop deck at tt ran through its 164 us at vin_fs 0 and +0.5, where the same deck without them had
stopped at 88.8 and 72.0 us, and the cal deck through 30 us. It is a reshuffle of the time steps, not a cure;
ngspice is deterministic for a given deck, so a run that stops does so again on the same inputs. Any run
that still stops gave no value, and its row stays open on the pending list with a reason that starts with
'tool:' and names this note.

**Bisection (logic-free copy, ideal resistors put in for rppd instances one group at a time).** With every
rppd an ideal resistor the copy ran through; with only sdm_ref's rppd kept, or only sdm_rep's and sdm_dac's,
it stopped; with only the integrators' rppd kept it ran through. Within sdm_ref, keeping only the degeneration
resistors of the nb1 and nb2 replica diodes (RN1, RN2), or only those of the three OTA bias sinks (RI1 to
RI3), was enough to stop it. This points at the kit's r3_cmc resistor model under the fast disturbance of a
clock edge (it also prints "V(i1,c) voltage is greater than specified by vmax" during the DC solution), but
the device that returns the first NaN was not found.

**The whole sign-off run of 2026-12-19** (these options): 4 of the 12 loop runs gave no value, three with
timestep too small (ff_1v32_70c vin_fs=-0.5 at 12.21 us; the tt mismatch samples 2 and 3 at 73.1 and 124.7 us)
and one whose transient operating point did not converge (ss_1v08_0c vin_fs=0); the three tt runs of
loop_typical finished. The cal and startup runs all finished.
