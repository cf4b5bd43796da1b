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

## Results

All figures below are **schematic** (transistor-level netlists with junction areas and estimated wire loads;
nothing is drawn or extracted yet) and come from one run: `signoff run signoff/sdm.toml` of 2026-12-19 on this
machine (8 cores, 41 min wall, 311 min CPU). The table is signoff's own (build/signoff/sdm/spec/table.md of that
run), copied here; "not measured" means that no run gave a value (see signoff/pending). No figure is from a model:
the model is not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit-stream mean of 256 bits after 64 settling cycles against the DC input, at typical (transistors, after calibration) | at most 2.5 | 0.78125 | %FS | tt vin_fs=-0.5 | 0.78125 | 0.78125 | met on the schematic |
| Bit-stream mean of 256 bits after 64 settling cycles against the DC input, every corner (transistors, after calibration) | at most 2.5 |  | %FS |  |  |  | not measured |
| Bit-stream mean error at +0.5 of full scale under mismatch (transistors, after calibration) | at most 2.5 |  | %FS |  |  |  | not measured |
| Power from vdd at typical, 1.2 V, 27 C, reference excluded (transistors) | at most 170 | 129.38 | uW | tt vin_fs=0.0 | 129.3 | 129.38 | met on the schematic |
| Residual RC error of both main integrators after the search (transistors with the logic) | at most 3 | 1.4321 | % | ss_1v08_0c | 0.1552 | 1.4321 | met on the schematic |
| Residual RC error after the search under mismatch (transistors with the logic) | at most 3 | 2.2272 | % | tt sample 2 | 0.3936 | 2.2272 | met on the schematic |
| Residual RC error after the search, stretch goal (transistors with the logic) | at most 1.5 | 1.4321 | % | ss_1v08_0c | 0.1552 | 1.4321 | met on the schematic (stretch) |
| First OTA phase margin with its feedback network and the second integrator as load, at both ends of the bank | at least 55 | 55.381 | deg | ff_1v32_70c code=31 | 55.381 | 63.062 | met on the schematic |
| First OTA common-mode feedback loop phase margin | at least 45 | 55.557 | deg | ff_1v32_70c code=31 | 55.557 | 71.718 | met on the schematic |
| Second OTA phase margin with its feedback network and the comparator as load, at both ends of the bank | at least 55 | 56.715 | deg | ff_1v32_70c code=31 | 56.715 | 72.792 | met on the schematic |
| Second OTA common-mode feedback loop phase margin | at least 45 | 54.599 | deg | ff_1v32_70c code=31 | 54.599 | 63.084 | met on the schematic |
| Replica integrator OTA phase margin with its feedback network and comparator as load, at both ends of the bank | at least 55 | 59.982 | deg | ff_1v32_70c code=31 | 59.982 | 75.873 | met on the schematic |
| Replica integrator OTA common-mode feedback loop phase margin | at least 45 | 52.983 | deg | ff_1v32_70c code=31 | 52.983 | 59.746 | met on the schematic |
| Reference V-to-I loop phase margin (vref across the rppd reference resistor) | at least 45 | 58.897 | deg | ff_1v32_70c | 58.897 | 65.224 | met on the schematic |
| Bias currents and OTA output common modes settle after a supply ramp | at most 20 | 23.587 | us | ss_1v08_0c | 7.8593 | 23.587 | missed on the schematic |
| Clock edge to DAC current half-step at 1 mV overdrive, as a share of the clock period | at most 5 | 0.41395 | % | ss_1v08_0c | 0.10394 | 0.41395 | met on the schematic |
| Input-referred noise 20 Hz to 20 kHz at 70 C, first integrator with its resistors and DAC (.noise estimate) | at most 25 | 29.595 | uVrms | ss_1v08_0c temp=70 | 26.805 | 29.595 | missed on the schematic |
| SNDR in 20 kHz, -6 dBFS sine near 1 kHz, after calibration (model fitted at this corner) | at least 68 |  | dB |  |  |  | not measured |
| SNDR in 20 kHz, -6 dBFS sine near 1 kHz, stretch goal (model) | at least 74 |  | dB |  |  |  | not measured (stretch) |
| Model against transistors: bit-stream mean at -0.5, 0 and +0.5 of full scale | at most 1.5 |  | %FS |  |  |  | not measured |
| Self-checking bench of the search logic around its model: failed checks | at most 0 | 0 | count | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 | 115.92 | ns | tt | 115.92 | 115.92 | met |
| Worst hold slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 | 0.0694 | ns | tt | 0.0694 | 0.0694 | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| DAC currents with the gate-line filters closed (filt = 1) within 0.5 % of their bypassed values, DC point with the kit's leakage | at most 0.5 | 0.29705 | % | ss_1v08_0c | 0.044984 | 0.29705 | met on the schematic |

Other figures of the same run:

| figure | tt | ss_1v08_0c | ff_1v32_70c | bench |
|---|---|---|---|---|
| code found by the search | 16 | 5 | 30 | cal, loop |
| R*C error of int1 / int2 after the search, % | -0.16 / -0.08 | -1.42 / -1.43 | -0.53 / -0.36 | cal |
| codes over 5 mismatch samples (tt) | 16, 15, 16, 16, 16 | | | cal |
| ready, us from the start of the run (en rises at 1 us) | 25.5 | 34.5 | 20.8 | cal |
| power, uW | 129.3 | 102.8 | 161.3 | loop |
| OTA1 unity-gain frequency, MHz (codes 0/31) | 25.5 / 25.9 | 31.9 / 32.6 | 20.8 / 21.2 | ota1_stb |
| OTA1 / OTA2 supply current, uA | 57.8 / 23.9 | 56.4 / 23.4 | 58.6 / 24.2 | ota1_stb, ota2_stb |
| replica OTA unity-gain frequency, MHz (codes 0/31) | 43.5 / 58.2 | 43.7 / 58.0 | 41.4 / 54.1 | rep_stb |
| Iref, uA | 9.91 | 9.04 | 10.92 | ref_stb |
| clock to DAC half-step at 1 mV, ns (rise / fall) | 0.64 / 0.55 | 1.62 / 1.47 | 0.41 / 0.34 | eld |
| noise1: Rin / DAC1 tail / reference, uV | 8.8 / 8.5 / 21.6 | | | noise1 (70 C) |
| loop run: ngspice CPU s / accepted timepoints | 1300 to 1456 / 71,371 to 75,394 | 1302 to 1375 / 71,684 to 71,709 | 1386 to 1438 / 72,673 to 74,414 | loop (eight runs at once on 8 cores) |

One loop run alone (tt, vin_fs = +0.5, 148.4 us, 5 ns largest step, no other load) took 607 s of CPU and
64,997 accepted timepoints. The calibration logic through the stock OpenROAD flow: setup slack 115.9 ns,
hold slack 0.069 ns at the slow and fast corners with a 5 % derate, no routing violation (flow/run.sh).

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
  the RC product is still short: the bit stays. vth sits half an LSB low, so the search rounds. Then ready,
  filt = 1 (DAC gate lines on their filters), and the replica and its bias turn off.
- **Reference.** An amplifier holds vref (0.5 V, from the bench) across Rref = (Rin+Rs)/2 by driving the PMOS
  mirror gates directly; DAC currents come from replica diodes of the DAC's own geometry. bias_ok needs Iref
  above 80 % and the supply above about 1.05 V.

## Sign-off

`signoff` is a tool this project needs: it is installed on the project's machines (`signoff help`) and judges
what the project builds against the specification's locked rows (`signoff/sdm.limits.toml`, an equal copy of the
locked file). Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed is on the pending list, `signoff/pending`, which CI prints on every run; that list holds every row
not met yet, with its measured figure, and every part of the specification not built yet.

## On a fresh machine

    make typical          # the main job: builds the logic's model, runs the whole modulator at typical and
                          # prints each bit-stream mean (bits_mean) against its input (vin_fs)
    make test             # the project's own tests (installs pytest if it is missing)

`bash .ci/run` is what CI runs: it installs what the project uses, builds from source, runs the tests and
`signoff run` on every configuration in signoff/, and prints the pending list. On a clean clone with an empty
HOME, on 8 cores, it took 2,339 s (2026-12-20) and ended SIGNOFF OPEN, with exit 0. The machine needs ngspice 45
with Verilator and vlnggen, the ihp-sg13g2 kit under $PDK_ROOT, and signoff.

Other targets: `make cal CORNER=ss_1v08_0c` (search on transistors with the logic in d_cosim: the final code and
the residual RC error), `make sim BENCH=ota1_stb CORNER=tt` (one bench at one corner), `make logic_tb`,
`make logic_reset`, `make signoff`. `bash flow/run.sh` takes the logic through the kit's stock OpenROAD flow.

## Layout of the repository

| path | what |
|---|---|
| cells/ | the leaf cells, one hand-written SPICE subcircuit a file: sdm_int1, sdm_int2, sdm_cmp, sdm_dac, sdm_ref, sdm_rep |
| circuit/ | the parents: sdm_core (loop) and sdm_top (core, replica and the logic in d_cosim) |
| rtl/ | sdm_cal.sv, the calibration logic (synthesisable SystemVerilog), and its one-vector wrapper for d_cosim |
| tb/ | the logic's self-checking bench (Verilator) and reset test (Icarus) |
| benches/ | plain ngspice decks, one a figure group, and the post scripts that read their tables |
| sdm/ | measurement code: bit-stream mean and power (bitstream.py), residual RC error (calfit.py), noise shares from the spectra (noise.py), settling (settle.py) |
| flow/ | the logic through the stock OpenROAD flow for ihp-sg13g2 (config.mk, sdm_cal.sdc, run.sh) |
| signoff/ | sdm.toml (cells, benches, own rows), sdm.limits.toml (locked copy), pending |
| doc/ | design_review.rst (review table), notes/ (design failures, cause and fix) |
| tests/ | pytest cases; cases/ (inputs written here); faults/ (deliberate test bugs, as patches) |

## Not built yet

The error-and-noise model (`make model`), the model-against-transistor agreement, the drawn first integrator
(`make layout`), the datasheet (`make datasheet`) and the planted circuit and layout faults stand in
`signoff/pending`. The sinc3 decimator and the second channel are the specification's later work.
