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

## Sign-off

`signoff` is a tool this project needs: it is installed on the project's machines (`signoff help`) and judges
what the project builds against the specification's locked rows (`signoff/sdm.limits.toml`, an equal copy of the
locked file). Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed is on the pending list, `signoff/pending`, which CI prints on every run; that list holds every row
not met yet, with its measured figure, and every part of the specification not built yet.

## On a fresh machine

    bash .ci/run          # installs what the project uses, builds, tests, and runs signoff on every configuration
    make typical          # the main job: whole modulator at typical, each bit-stream mean against its input
    make test             # the project's own tests (pytest)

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
| flow/ | the logic through the stock OpenROAD flow for ihp-sg13g2 |
| signoff/ | sdm.toml (cells, benches, own rows), sdm.limits.toml (locked copy), pending |
| doc/ | design_review.rst (review table), notes/ (design failures, cause and fix) |
| tests/ | pytest cases; cases/ (inputs written here); faults/ (deliberate test bugs, as patches) |
