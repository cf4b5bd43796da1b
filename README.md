# custom-tuned-sigma-delta

A second-order continuous-time sigma-delta modulator for the biopotential and PPG channels of a wearable
health-monitoring chip, on IHP SG13G2 (sg13_lv MOS, rppd resistors, cap_cmim capacitors): 2.56 MHz clock, 1-bit
quantizer, 20 kHz band (OSR 64), specified for 68 dB SNDR at no more than 170 uW. Its technique is a 5-bit binary capacitor bank on
each integrator, set at start-up by a successive-approximation search against a replica RC integrator, so that
the loop's RC products sit on their design values at every corner; one code serves all three banks.

```
          Rs=1k  +--------------- sdm_int1 ---------------+       +------ sdm_int2 ------+       sdm_cmp
 inp o--/\/\--+->| Rin  OTA1 (2-stage Miller, PMOS in,     |--v1-->| R2  OTA2 (same,      |--v2-->StrongARM->SR latch-+-> q (bit stream)
 inn o--/\/\--+->| Rin   resistive CMFB)         C1 bank   |       |     scaled)  C2 bank |   |   ^ clk               |
                 +---^----------------^--------------^-----+       +---^--------------^---+   |                       |
                     | s1p/s1n        | Rg (resonator) <-------------------------------------+ v2                     |
                +----+--- sdm_dac: DAC1 (I1), DAC2 (I2), NRZ, cascoded, degenerated, steered by q/qb <-------------+
 vref o---------+  sdm_ref: Iref = vref/Rref, Rref = (Rin+Rs)/2 rppd; mirrors with gate filters; vcm = vdd/2; bias_ok
                   sdm_rep: replica Rr, OTAr, Cr bank, charge-domain threshold, cal comparator -> cmp_cal
 clk, en, ovr, ovr_code[4:0] o--> sdm_cal (SystemVerilog) --> code[4:0] (all three banks), ready, filt, replica controls
```

## Pins

| pin | direction | level | meaning |
|---|---|---|---|
| vip, vin | in | common mode vdd/2, +/-0.25 V a side at full scale | differential input, from a 1 kOhm source; full scale is 0.5 V differential peak (1 Vpp) |
| vref | in | 0.5 V | reference; Iref = vref/Rref sets every DAC current. It draws gate current, and about 5 uA during the search |
| clk | in | 0 / vdd, 2.56 MHz | modulator clock; the comparator decides on its rising edge |
| en | in | 0 / vdd | enable; 0 turns every block off and holds the search logic in reset |
| ovr | in | 0 / vdd | 1 takes oc4..oc0 as the code instead of searching |
| oc4..oc0 | in | 0 / vdd | override code, oc4 the most significant bit |
| q, qb | out | 0 / vdd | bit stream (q = 1 is +full scale) and its complement |
| ready | out | 0 / vdd | 1 once the code is final (see below) |
| code4..code0 | out | 0 / vdd | bank code in use, 16 nominal |
| bias_ok | out | 0 / vdd | 1 while Iref is above 80 % and vdd above its trip |
| filt | out | 0 / vdd | 1 once the DAC gate lines are on their filters, with ready |
| v1p, v1n, v2p, v2n | out | analog | integrator outputs, for test only |
| vdd, vss | supply | 1.08 to 1.32 V | 0 to 70 C |

## Operation

After en rises, the logic waits for bias_ok, releases its reset through two flops and waits 16 clocks while
the biases settle. The search then takes 25 clocks (five steps of five), so ready rises about 43 clocks after
bias_ok. ready guarantees that the code is final and is held until en falls, that filt = 1 and that the replica
and its bias are off. The loop needs a further 64 clocks to settle before its bit stream is used; the loop rows
take their 256 bits from there. If en falls, or bias_ok falls because the supply dropped below its falling trip
or Iref below 80 %, the logic resets: ready falls, the code returns to 16 and a new search follows once both
are back.

The search trims R*C at the supply and temperature at which it runs, and the code is then held. After that,
R*C follows the resistors' temperature coefficient. A system that must keep R*C within the specification's +/-3 %
through a large temperature change restarts the search (en low, then high).

With ovr = 1 at the end of the 16-clock wait the logic skips the search, loads oc4..oc0 into its code register
and raises ready. The register is loaded once per power-up, by the search or by the override: after that ovr and
oc4..oc0 are ignored until en or bias_ok falls, so releasing ovr or a glitch on an oc pin never moves the banks. This serves test, or a system that stores the code of an earlier search and applies it at the next
power-up to save the 25 search clocks.

A DC input is given as a fraction of full scale (vin_fs = -0.5, 0, +0.5). The bit-stream mean takes each bit as
+1 or -1, and its error in %FS is 100 * |mean - vin_fs|. One bit of 256 moves the mean by 2/256, so the 256-bit
mean resolves steps of 0.78125 %FS and reads 0 or 0.78125 %FS for a perfect loop.

## Results

All figures below come from one CI run: `bash .ci/run` on a clean clone of commit 6c60fd8 with an empty HOME, on
this machine (8 cores), 2026-12-22, where signoff/sdm.toml took 4,656 s beside other work; the CI run of commit
366202c, with the same cells and nothing else running, gave the same table (below). The table is signoff's own
(build/signoff/sdm/spec/table.md of that run). Every figure is **schematic** (junction areas and estimated wire
loads). No figure is from a model: the model is not built yet.

That run ended SIGNOFF OPEN. ngspice stopped two of the nine loop runs of the every-corner row: ss_1v08_0c with
vin_fs = 0 at 6.05 us and ff_1v32_70c with vin_fs = 0 at 129.98 us (timestep too small), so that row has no value
below. The other seven met, and copies of the two stopped decks, one with KLU and one with the search's numerics
kept after ready, ran through and met (doc/notes/timestep-too-small-at-clock-edges.md). The row stands in
signoff/pending with a 'tool:' reason. The other 21 whole-chip runs (three loop runs under mismatch, eight cal
runs and three startup runs) ran through.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit-stream mean of 256 bits after 64 settling cycles against the DC input, at typical (transistors, after calibration) | at most 2.5 | 0.78125 | %FS | tt vin_fs=-0.5 | 0 | 0.78125 | met on the schematic |
| Bit-stream mean of 256 bits after 64 settling cycles against the DC input, every corner (transistors, after calibration) | at most 2.5 |  | %FS |  |  |  | not measured |
| Bit-stream mean error at +0.5 of full scale under mismatch (transistors, after calibration) | at most 2.5 | 0 | %FS | tt vin_fs=0.5 sample 1 | 0 | 0 | met on the schematic |
| Power from vdd at typical, 1.2 V, 27 C, reference excluded (transistors) | at most 170 | 155.79 | uW | tt vin_fs=0.0 | 155.72 | 155.79 | met on the schematic |
| Residual RC error of both main integrators after the search (transistors with the logic) | at most 3 | 1.0511 | % | ss_1v08_0c | 0.1135 | 1.0511 | met on the schematic |
| Residual RC error after the search under mismatch (transistors with the logic) | at most 3 | 1.4726 | % | tt sample 3 | 0.2514 | 1.4726 | met on the schematic |
| Residual RC error after the search, stretch goal (transistors with the logic) | at most 1.5 | 1.0511 | % | ss_1v08_0c | 0.1135 | 1.0511 | met on the schematic (stretch) |
| First OTA phase margin with its feedback network and the second integrator as load, at both ends of the bank | at least 55 | 65.373 | deg | ff_1v32_70c code=31 | 65.373 | 75.223 | met on the schematic |
| First OTA common-mode feedback loop phase margin | at least 45 | 74.68 | deg | ff_1v32_70c code=31 | 74.68 | 92.92 | met on the schematic |
| Second OTA phase margin with its feedback network and the comparator as load, at both ends of the bank | at least 55 | 58.23 | deg | ff_1v32_70c code=31 | 58.23 | 71.926 | met on the schematic |
| Second OTA common-mode feedback loop phase margin | at least 45 | 55.555 | deg | ff_1v32_70c code=31 | 55.555 | 64.46 | met on the schematic |
| Replica integrator OTA phase margin with its feedback network and comparator as load, at both ends of the bank | at least 55 | 59.508 | deg | ff_1v32_70c code=31 | 59.508 | 74.274 | met on the schematic |
| Replica integrator OTA common-mode feedback loop phase margin | at least 45 | 52.613 | deg | ff_1v32_70c code=31 | 52.613 | 58.65 | met on the schematic |
| Reference V-to-I loop phase margin (vref across the rppd reference resistor) | at least 45 | 63.929 | deg | ff_1v32_70c | 63.929 | 74.284 | met on the schematic |
| Bias currents and OTA output common modes settle after a supply ramp | at most 20 | 11.003 | us | ss_1v08_0c | 7.5212 | 11.003 | met on the schematic |
| Clock edge to DAC current half-step at 1 mV overdrive, as a share of the clock period | at most 5 | 0.46438 | % | ss_1v08_0c | 0.10317 | 0.46438 | met on the schematic |
| Input-referred noise 20 Hz to 20 kHz at 70 C, first integrator with its resistors and DAC (.noise estimate) | at most 25 | 22.275 | uVrms | ss_1v08_0c temp=70 | 20.113 | 22.275 | met on the schematic |
| SNDR in 20 kHz, -6 dBFS sine near 1 kHz, after calibration (model fitted at this corner) | at least 68 |  | dB |  |  |  | not measured |
| SNDR in 20 kHz, -6 dBFS sine near 1 kHz, stretch goal (model) | at least 74 |  | dB |  |  |  | not measured (stretch) |
| Model against transistors: bit-stream mean at -0.5, 0 and +0.5 of full scale | at most 1.5 |  | %FS |  |  |  | not measured |
| Self-checking bench of the search logic around its model: failed checks | at most 0 | 0 | count | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 | 115.92 | ns | tt | 115.92 | 115.92 | met |
| Worst hold slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 | 0.0737 | ns | tt | 0.0737 | 0.0737 | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| DAC currents with the gate-line filters closed (filt = 1) within 0.5 % of their bypassed values, DC point with the kit's leakage | at most 0.5 | 0.08393 | % | tt | 0.019719 | 0.08393 | met on the schematic |
| Supply at which bias_ok's supply check rises, with the reference's real loads | at least 0.95, at most 1 | 0.98596 | V | tt | 0.97347 | 0.98596 | met on the schematic |
| Supply at which bias_ok's supply check rises, under mismatch | at least 0.95, at most 1 | 0.99033 | V | tt sample 3 | 0.98228 | 0.99033 | met on the schematic |
| Rising less falling supply trip of bias_ok's supply check | at least 10 | 53.864 | mV | ff_1v32_70c | 53.864 | 58.187 | met on the schematic |
| Rising less falling supply trip of bias_ok's supply check, under mismatch | at least 10 | 56.848 | mV | tt sample 5 | 56.848 | 58.494 | met on the schematic |

The drawn sdm_int1 (signoff/sdm_int1.toml in the same CI run, 473 s, **extracted**, capacitance only): SIGNOFF
PASS, DRC 0 errors, LVS match, its planted fault caught, and ota1_pm 58.18 deg at worst (ff_1v32_0c, code 31;
66.32, 67.78 and 62.46 deg at code 31 at tt, ss_1v08_0c and ff_1v32_70c). Beside the locked corners this
configuration runs ff at 1.32 V and 0 C, where the loop's crossover is highest. `make crossed_ext` runs the same
bench at the crossed corners and at every supply and temperature end (2026-12-22, extracted): ota1_pm is 58.18
deg and ota1_cm_pm 63.30 deg at worst there; ss_1v32_0c at code 31 gave no value, since its operating point was
still in ngspice's transient fallback after 60 minutes, and a copy of its deck without the closed integrator read
66.92 and 77.02 deg (doc/notes/crossed-corners.md). `make crossed` runs each block's shortest bench at the same
14 corners on the schematic, where every row is met (same note).

Other figures of the CI run:

| figure | tt | ss_1v08_0c | ff_1v32_70c | bench |
|---|---|---|---|---|
| code found by the search | 16 | 6 | 30 | cal, loop |
| R*C error of int1 after the search, % | 0.11 | 1.05 | 0.32 | cal |
| power at vin_fs = +0.5, uW | 155.7 | 123.8 | 194.3 | loop |
| loop run at vin_fs = +0.5, CPU s / accepted timepoints (beside other work) | 1,903 / 58,136 | 1,817 / 60,390 | 1,956 / 58,981 | loop |

## How it works

- **Loop.** CIFB with NRZ current-steering DACs and a resonator: the loop filter from the comparator has the
  zero tau_z = 1.5 Ts of the continuous-time equivalent of (1 - z^-1)^2, and Rg moves the NTF zeros to
  +/- fB/sqrt(3) = 11.5 kHz. Every time constant is an R*C product: T1 = Rin*C1 = 1.25 us, T2 = R2*C2 = 1.25 us.
- **Banks.** C = Cfix + code*Cu with Cfix = 0.742 Cnom and Cu = Cnom/62 (code 0..31 spans -25.8 % .. +24.2 %;
  16 is nominal). C1: Cnom = 12.5 pF a side; C2 and the replica's Cr: 3.125 pF. Transmission gates on the
  summing-node side; off units parked at vcm (vref/2 in the replica).
- **Search.** After reset (released two clocks after en and bias_ok), 16 clocks of wait, then five steps MSB
  first: set the trial bit; reset the replica and preload each Cr to -vth/2 (1 clock); integrate vref across
  2*Rr for three clocks; hold and let the replica's StrongARM decide (1 clock). A held output above zero means
  the RC product is still short, so the bit stays. vth sits half an LSB low, so the search rounds. Then ready,
  filt = 1 (DAC gate lines on their filters), and the replica and its bias turn off. doc/replica.md has the
  replica's step in detail.
- **Reference.** An amplifier holds vref (0.5 V, from the bench) across Rref = (Rin+Rs)/2 by driving the PMOS
  mirror gates directly; DAC currents come from replica diodes of the DAC's own geometry. bias_ok needs Iref
  above 80 % and the supply above its trip, about 0.98 V rising and 0.93 V falling. While Iref is under 80 % a
  start-up sink pulls the mirror gates down.
- **Off states.** Every node has a DC path in each state the chip visits. With en = 0 the comparator holds its
  clock low and clears its latch (q = 0), both OTAs pull their outputs to vcm and the DACs tie their cascode
  nodes to their degeneration. After ready the replica parks its Rr chains at its ladder and its summing nodes,
  OTA outputs and comparator at vss (doc/notes/defined-off-states.md).
- **R*C as measured.** The cal bench reads R*C on the loop's own integrators after the search, with the clock
  running, a 0.4 FS DC input and a 0.2 FS test tone at fs/16: Rin from its mean voltage and current, the banks
  and R2 from Kirchhoff's law at each summing node with the DACs' channel currents, over 32 whole clocks
  (doc/notes/cal-on-the-loop-integrators.md).
- **Numerics.** The whole-chip decks run on breakpoints through every clock edge (benches/edge_grid.sp) with a
  48.8 ns largest step: trtol 1 through the search, xtrtol 7 after ready, and trtol 1 on a 10 ns grid in cal's
  window (doc/notes/stop-protocol-runs.md).

## Sign-off

`signoff` is a tool this project needs: it is installed on the project's machines (`signoff help`) and judges
what the project builds against the specification's locked rows (`signoff/sdm.limits.toml`, an equal copy of the
locked file). Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed is on the pending list, `signoff/pending`, which CI prints on every run; that list holds every row
not met yet, with its measured figure, and every part of the specification not built yet.

## On a fresh machine

    make typical          # the main job: the whole modulator at typical, three DC inputs side by side,
                          # one line each with its input (vin_fs) and bit-stream mean (bits_mean)
    make test             # the project's own tests (installs pytest if it is missing)

`bash .ci/run` is what CI runs: it checks for every tool it uses, installs pytest, builds the logic's model and the
drawn first integrator from source, runs the tests and `signoff run` on every configuration in signoff/, and prints
the pending list. On a clean clone of commit 366202c with an empty HOME, on 8 cores with nothing else running
(2026-12-22), CI took 3,694 s of wall time, signoff/sdm.toml 3,273 s and signoff/sdm_int1.toml 391 s, with exit 0
(SIGNOFF OPEN for sdm.toml, SIGNOFF PASS for sdm_int1.toml); its loop runs took 1,174 to 1,568 s of CPU each. That
commit has the cells of commit 6c60fd8, whose CI run beside two to five other ngspice runs (load average about 11)
gave the same two tables in 5,180 s, with loop runs of 1,817 to 1,966 s of CPU each. Loop runs take most of it (R14
and M1 in doc/design_review.rst). Since nearly all of it is single-threaded ngspice, a 2-core machine would need
about half of CI's CPU as wall time (an estimate, not run), which is over the 120 minutes CI has.

## Make targets

| target | what it does | cost on this machine (8 cores) |
|---|---|---|
| typical | whole modulator at tt, vin_fs -0.5, 0, +0.5, nominal sample, side by side | three loop runs side by side, 1,174 to 1,223 s of CPU each (tt loop runs of the CI run of commit 366202c, 2026-12-22, nothing else running) |
| cal CORNER=... | the search on transistors with the logic in d_cosim, nominal sample: code and residual RC error of the loop's own integrators | one run, 774 to 849 s of CPU at the three corners (cal runs of the CI run of commit 366202c, 2026-12-22, nothing else running) |
| cal_mismatch CORNER=... SAMPLES=5 | the same for mismatch samples at one corner, side by side | one cal run a sample |
| sim BENCH=... CORNER=... | one bench at one corner, nominal sample | a few seconds (dacfilt) to a loop run |
| gds | draws sdm_int1 with Magic into build/layout/sdm_int1.gds | 10 s |
| pex | gds, then signoff's flat extraction of sdm_int1 with its MOS fingers merged into build/pex/sdm_int1.spice (doc/notes/extracted-int1-in-the-modulator.md) | 20 s |
| layout | gds, then `signoff run signoff/sdm_int1.toml` (DRC, LVS, extraction, extracted ota1_stb) | about 8 min: 30 s of DRC, LVS and extraction, then eight extracted ota1_stb runs (401 s, 2026-12-22, beside other work) |
| layout_png | redraws doc/sdm_int1_layout.png | a few seconds |
| test | pytest | a few seconds |
| logic_tb, logic_reset | the logic's Verilator bench and Icarus reset test | seconds |
| signoff | gds, then `signoff run` on every configuration in signoff/ | as CI |
| crossed JOBS=5 | each block's shortest bench (ota1_stb, ota2_stb, rep_stb, ref_stb, eld, dacfilt) at the six crossed corners and every supply and temperature end for tt, ss and ff (sweeps/sdm_sweeps.toml) | 126 short runs, 27 min of wall time with JOBS=5 (2026-12-22, beside other work) |
| crossed_ext JOBS=3 | gds, then the extracted ota1_stb of sdm_int1 at the six crossed corners and every supply and temperature end for tt, ss and ff, codes 0 and 31 (sweeps/sdm_int1_crossed.toml) | 28 runs: 1 to 4 min each at code 0, 3 to 28 min at code 31, and ss_1v32_0c at code 31 stopped by signoff after 60 min (2026-12-22, beside other work) |
| rep_sweep | the replica comparator's trip point at three corners, 5 mismatch samples each | about 15 min of CPU a run (three at once beside other work, 2026-12-20) |
| slowramp | a 1 ms supply ramp with en tied high against a 10 us ramp | about 4,000 to 5,000 s of CPU (estimate) |

`bash flow/run.sh` takes the logic through the kit's stock OpenROAD flow.

## Layout of the repository

| path | what |
|---|---|
| cells/ | the leaf cells, one hand-written SPICE subcircuit a file: sdm_int1, sdm_int2, sdm_cmp, sdm_dac, sdm_ref, sdm_rep |
| circuit/ | the parents: sdm_core (loop) and sdm_top (core, replica and the logic in d_cosim) |
| layout/ | sdm_int1.tcl, the Magic script that draws the first integrator, and its two KLayout helpers |
| rtl/ | sdm_cal.sv, the calibration logic (synthesisable SystemVerilog), and its one-vector wrapper for d_cosim |
| tb/ | the logic's self-checking bench (Verilator) and reset test (Icarus) |
| benches/ | plain ngspice decks, one a figure group, their post scripts, and the command bench ota1_stb.py |
| sdm/ | measurement code: bit-stream mean and power, run cost, residual RC error, noise shares, settling, phase margins at the falling unity crossings, and the opening of an integrator's loop in a netlist |
| flow/ | the logic through the stock OpenROAD flow for ihp-sg13g2 (config.mk, sdm_cal.sdc, run.sh) |
| signoff/ | sdm.toml (modulator), sdm_int1.toml (the drawn first integrator), their locked copies, pending |
| sweeps/ | sdm_sweeps.toml: the runs too long for CI (crossed corners and supply and temperature ends, trip sweep, slow ramp); sdm_int1_crossed.toml: the extracted first integrator at the crossed corners and the supply and temperature ends |
| doc/ | design_review.rst (review table), replica.md, notes/ (design failures, cause and fix), the layout picture |
| tests/ | pytest cases; cases/ (inputs written here); faults/ (deliberate test bugs, as patches) |

## Not built yet

The error-and-noise model (`make model`), the model-against-transistor agreement, the datasheet (`make
datasheet`) and the fault that must move a figure of the model stand in `signoff/pending`, with the rows that
are not met yet. The sinc3 decimator and the second channel are the specification's later work.
