# custom-tuned-sigma-delta

A second-order continuous-time sigma-delta modulator for the biopotential and PPG channels of a wearable
health-monitoring chip, on IHP SG13G2 (sg13_lv MOS, rppd resistors, cap_cmim capacitors): 2.56 MHz clock, 1-bit
quantizer, 20 kHz band (OSR 64), 68 dB SNDR, at most 170 uW. Its technique is a 5-bit binary capacitor bank on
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

RESULTS_TABLE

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
`signoff run` on every configuration in signoff/, and prints the pending list. The machine needs ngspice 45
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
| sdm/ | measurement code: bit-stream mean and power (bitstream.py), residual RC error (calfit.py) |
| flow/ | the logic through the stock OpenROAD flow for ihp-sg13g2 (config.mk, sdm_cal.sdc, run.sh) |
| signoff/ | sdm.toml (cells, benches, own rows), sdm.limits.toml (locked copy), pending |
| doc/ | design_review.rst (review table), notes/ (design failures, cause and fix) |
| tests/ | pytest cases; cases/ (inputs written here); faults/ (deliberate test bugs, as patches) |

## Not built yet

The error-and-noise model (`make model`), the model-against-transistor agreement, the drawn first integrator
(`make layout`), the datasheet (`make datasheet`), the planted circuit and layout faults, the sinc3 decimator and
the second channel. Each stands in `signoff/pending`.
