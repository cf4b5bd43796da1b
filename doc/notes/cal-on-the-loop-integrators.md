# R*C measured on the loop's own integrators

The cal bench used to read R*C on two extra instances of sdm_int1 and sdm_int2 beside the loop, with their OTAs
off, their summing nodes held by ideal sources and their outputs driven by a 1 MHz sine. Those copies shared the
code bus but not the mismatch draws of the loop's integrators, so under mismatch rc_trim_mismatch judged devices
that are not in the loop. Stopping the clock to measure the loop's own integrators does not work either: the
latch holds its last bit and DAC1's 2.48 uA rails int1 within 1.5 us, and an .ac afterwards solves a new
operating point with the logic's reset code.

## Method

The cal deck now runs the loop after the search with the clock running. Its input is 0.4 of full scale DC (0.1 V
a side across each input resistor, as the copies had) and a 0.2 FS test tone at fs/16 = 160 kHz. A window of 32
whole clocks (two tone periods) starts at the 88th rising clock edge (34.08 us), at least 3.1 us after ready in
every run below. The post script (sdm/calfit.py) takes the differential signals of each summing node:

- the input current of int1 through the bench's 1 kOhm source resistors, less what the 0.5 pF pin capacitors take;
- the DAC currents into s1 and s2 as the channel currents (PSP103's ids) of the switch and cascode at each node;
- every other current through Kirchhoff's law, with one weight for the DC equation (a Hann window) and one for
  the tone and each of its first two harmonics.

For a weight that vanishes at both ends of the window, a capacitance's current integrates by parts into its
voltage, so each weight gives an exact linear equation in the unknown conductances and capacitances. The fit
solves for the bank, the one resistor whose current is not measured (Rg at int1, R2 at int2), the summing node's
own capacitance (the OTA's input pair and the DAC drains) and the DAC switches' coupling from q and qb, which the
channel currents leave out. Rin is the Hann-weighted mean voltage across it over its mean current. The post
script prints the largest misfit of an equation relative to its current (fit_misfit) and Rg's fitted conductance
(rg_fit_ns). Rg carries less than 1 % of the summing node's current, so its term is only a nuisance of the fit:
at the nominal samples it reads 84 to 92 nS (10.8 to 13.2 MOhm), but under mismatch it also takes up what the
differential model leaves out and read -72 to 213 nS over tt samples 1 to 4, so its sign is not checked.

## Runs

`signoff sim signoff/sdm.toml cal --corner ... --samples 0`, 2026-12-21, schematic, cells of commit b7b7991. The
copies are the deck of that commit, run the same day on the same machine.

| corner | deck | code | R1, kOhm | C1, pF | R2, kOhm | C2, pF | rc_err_pct | misfit |
|---|---|---|---|---|---|---|---|---|
| tt | copies | 16 | 100.08 | 12.409 | 401.13 | 3.0986 | 0.65 | |
| tt | loop's own | 16 | 100.01 | 12.511 | 400.82 | 3.1220 | 0.11 | 5.5e-4 |
| ss_1v08_0c | copies | 6 | 109.58 | 11.463 | 439.19 | 2.8599 | 0.49 | |
| ss_1v08_0c | loop's own | 6 | 109.53 | 11.531 | 439.00 | 2.8755 | 1.04 | 1.7e-4 |
| ff_1v32_70c | loop's own | 30 | 90.74 | 13.818 | 363.64 | 3.4519 | 0.42 | 3.0e-4 |

The resistors agree within 0.08 %. The banks read 0.55 to 0.82 % higher on the loop's own integrators. To see
which figure is right we ran a copy of the tt deck that also saves the current through every unit capacitor
that is switched in (the kit's cap_cmim carries a 55 mOhm resistor in series, whose current ngspice saves).
Their sum gives the bank's current directly, and over the same window it reads C1 = 12.497 pF and C2 = 3.1205 pF
at the tone and at both harmonics, against 12.511 and 3.1220 pF from the fit (0.11 and 0.05 %). The kit's model
gives 62 units of 201.6 fF = 12.499 pF at code 16. So the copies read about 0.7 % low; we did not trace why.

The search itself is the same in both decks: the held outputs at tt differ by at most 0.03 mV (5.704 against
5.728 mV at the first decision) and the codes are equal. At tt ready rose at 25.883 us with the tone at the
input against 24.320 us without it (4 clocks, from bias_ok); at ss_1v08_0c both read 30.961 us.

## Mismatch samples

On the merged cells (defined off states, the clock-edge numerics; `signoff sim signoff/sdm.toml cal --corner tt
--samples 5`, 2026-12-21, schematic), samples 1 to 4 read codes 16, 16, 15, 16 and rc_err_pct 0.16, 0.21, 1.49
and 0.14 %, with fit_misfit up to 0.033 (sample 2). The copies had read codes 18, 16, -, 17 at the same samples
on the earlier cells; the held output of sample 1's first decision moved from 15.8 to 8.4 mV with the replica's
new off state, which we have not traced.
