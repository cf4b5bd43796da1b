# noise1: the reference chain reaches the input unfiltered

**Seen.** noise1 (tt, 70 C, schematic) read 43.9 uVrms against the specification's 25, the reference giving
40.0 uV (the nb1 mirror PMOS 22.4 uV, the nb1 pseudo-resistor itself 18.8 uV, the degeneration resistors).
At ss_1v08_0c 46.3 and at ff_1v32_70c 41.4 (scratch configuration of the same deck).

**Cause.** The plan's 5 Hz filter on the DAC gate lines cannot be built: the kit's gate leakage (0.1 to 7 nA
a line) across a GOhm resistor moves the line by volts (reference-first-cut.md). A filter that leakage
can't upset needs R <= 1 mV / I_leak and a corner <= 2 Hz: 8 nF to 0.56 uF, 5 to 370 mm2 of MIM. A series
resistor whose corner lies above the band only adds its own thermal noise.

## Attempts

Every figure below is noise1 at 70 C on the schematic, run with `signoff sim signoff/sdm.toml noise1 --corner C
--samples 0`. The shares are the post script's groups (int1 includes Rin and Rg).

| # | change | tt | ss_1v08_0c | ff_1v32_70c | reference at tt |
|---|---|---|---|---|---|
| 1 | nb1 pseudo-resistor removed, nb1 replica at 3.7 uA, PMOS mirrors at L = 4 um with 0.35 V degeneration | 28.25 | 29.59 | 26.80 | 21.6 |
| 2 | V-to-I amplifier: pair 320 um2 at W/L = 5, loads at W/L = 0.8, tail 2.6 uA, Miller 15 pF | 24.91 | | | 17.0 |
| 3 | as 2, and the nb1 branch at 2 x Iref (19.8 uA, 5.3 x) | 22.02 | | | 12.4 |
| 4 | as 3, and the ncas branch at Iref/8 | 21.96 | | | 12.25 |
| 5 | as 4, and OTA1's first-stage loads split (fixed line lb 60 %, vcmc 40 %), Cc 0.83 pF | 21.21 | 22.27 | 20.11 | 12.25 |

Row 5 is the design as committed; the row is met at every corner with 0.7 uV to spare at ss_1v08_0c.

noise1 now prints the reference chain's stages and OTA1 (row 5, uV):

| share | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| vn_uvrms | 21.21 | 22.27 | 20.11 |
| OTA1 (vn_ota1_uv) | 8.25 | 8.57 | 7.90 |
| reference (vn_ref_uv) | 12.25 | 12.97 | 11.52 |
| amplifier | 7.20 | 7.86 | 6.61 |
| Rref | 4.63 | 4.79 | 4.42 |
| MP0 and R0 | 6.12 | 6.32 | 5.84 |
| MP1 and R1 | 3.91 | 4.03 | 3.76 |
| nb1 replica | 3.94 | 4.08 | 3.75 |
| ncas branch | 2.92 | 3.26 | 2.68 |

The cost is about 22 uA: the reference drew 20.6 uA more in an operating point at tt (amplifier 2.8, nb1 branch
16.1, ncas branch 0.9, vcm string 0.5), OTA1 1.3 uA more (its lb feed). The loop deck at tt, vin_fs = 0 (code 16,
mean error 0), read power_uw = 155.8 against 129.3 before. That run used a copy of the configuration with a
90-minute limit under build/, since the bench's 30 minutes had passed once on the loaded machine (2003 s of CPU).

OTA1 and the reference each sit slightly over their lines of the revised budget (8 and 12 uV) at tt and ss, while
the total is met at every corner.

**Shares of row 5 at tt** (uV): Rin 8.8, source 0.9, OTA1 8.2 (pair 1/f 4.1 each, vcmc loads 3.0 each), DAC1
tail 8.5, DAC1 PMOS 8.3, reference 12.25. In the reference: amplifier 7.2 (thermal 4.8, 1/f 4.5, induced gate noise
2.8), Rref 4.6, R0 4.8, MP0 3.8, MP1 2.4, R1 2.2 each half, RN1 1.8 each quarter, MNR1 1.7, the ncas branch 2.9.

## Notes on the attempts

- The amplifier's loads had more thermal noise than the pair (W/L = 1 PMOS in moderate inversion). At W/L = 0.8
  and twice the current they sit in strong inversion at a quarter of the pair's gm. The pair's L went from 20 to
  8 um because PSP's induced gate noise grows with L; it was 2.6 uV a device.
- The larger pair's gm raised the loop's crossover from 0.3 to 1.2 MHz with 12 pF, at -11 deg. The Miller
  capacitor went to 21.6 pF with a 65 kOhm nulling resistor (ref_stb 74.1 / 80.7 / 67.1 deg at tt / ss / ff).
- Rref and MP0 (4.6, 4.8, 3.8 uV) now lead the chain. They are fixed by Iref = vref/Rref unless Rref is halved,
  which costs 10 uA more.
- A gate-line RC on nb1 was not tried. It filters the chain's white noise only while its resistor's 4kTR stays
  under the chain's noise resistance (60 to 300 kOhm), and leakage bounds that resistor to about 150 kOhm, so a
  corner well inside the band needs nF of MIM.
- noise1 keeps the frozen DAC (q = 1 at +full scale), so the chain's 1/f counts at full weight.
