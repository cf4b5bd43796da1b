# Defined off states

Every block now gives each of its nodes a DC path in the states that the whole-chip decks visit: en = 0 (the
decks start there), ready = 1 with the replica off, and clk = 0 between decisions. Before, several nodes sat
between off devices and were held by leakage alone, and the loop comparator's latch had three DC solutions
with its clock low. OTA1 in sdm_int1 got the same output pulls as OTA2 (XMOVP, XMOVN), drawn in its layout
(doc/notes/ota1-margin-fast-cold.md); the runs below were made before that, with sdm_int1 as it was.

## What each block does when off

| block | control | off state |
|---|---|---|
| sdm_cmp | new pin en | en = 0 holds cki low (StrongARM in reset, no tail current) and forces sb low, which clears the NAND latch to la = 0, lb = 1: q = 0, qb = 1. The latch keeps that state after en rises until the first decision |
| sdm_int2 | en | OTA outputs pulled to vcm (XMOVP, XMOVN), besides the existing pull-downs of the mirror and second-stage gates |
| sdm_rep | en (rep_en of the logic, low after ready) | Rr near ends parked at lvm by S5 (lvm sits at vref with the ladder foot open), summing nodes (and through S1 the OTA gates) and OTA outputs at vss, comparator tail node at vss, comparator latch cleared to cmp_cal = 0 |
| sdm_dac | new pin en | the three nodes between a main device and its cascode on each DAC are tied to their own degeneration node (the tails to t1r and t2r, the PMOS sources to p1pr, p1nr, p2pr and p2nr) |
| sdm_ref | en, filt | ibr held at vss while en = 0 as well as after ready |

vcm has a DC path while en = 0: the string's top switch (XMVS) opens, and vcm stays tied to vss through the
lower part of the string, so sdm_ref needs no change for it. In the scratch deck below vcm read 0.22 V at tt
with en = 0, pulled up from the inputs (at vdd/2) through int1.

Notes on the choices:

- The comparator's clock gate is a NAND (ckb = !(clk & en)) with clk on the NMOS next to the output. Each
  series NMOS is twice the old inverter's width, so the falling ckb keeps its speed. A small PMOS ties the
  stack node to vdd while en = 0, where it would otherwise float with clk low.
- The latch is cleared through sb rather than on the latch nodes, so the regeneration nodes (oa, ob, xa, xb)
  carry no new load and nb keeps the inverter's input capacitance. Each NAND of the latch gets a small PMOS
  from its stack node (l1m, l2m) to vdd, gated by the other latch node, so the stack node follows the
  complement of that node in every state instead of floating after a decision.
- The replica's S5 is now on whenever the window is shut, off state included. Its NOR keeps a second input tied
  low so that the delay from S4 opening to S5 closing is what it was.
- The replica's summing nodes and OTA outputs are parked at vss, both plates of Cr alike, so that when the
  replica turns off at ready no charge is pushed into lvm and the vref pin. A first version parked the outputs
  at vcm: the off replica then hung its 3.1 pF a side on vcm while the chip started, and ready came 3.1 us
  later in cal (27.45 against 24.32 us).
- The DAC parks go to the degeneration nodes, where while on they see only the main device's Vds (about
  0.13 V), so their leakage stays far below the DAC2 currents.

Device counts: sdm_rep gains 6 MOS, sdm_ref 1, sdm_int2 2, sdm_dac 8, sdm_cmp 9.

## Nodes that were open

| block | node | state | before | now |
|---|---|---|---|---|
| sdm_cmp | la, lb (latch) | clk = 0 at the operating point | three DC solutions (.ic in eld) | en = 0 gives one |
| sdm_cmp | l1m, l2m | after a decision, and clk = 0 | between two off NMOS | follows the other latch node through the new PMOS |
| sdm_int2 | vop, von | en = 0 | between off M5/M7 (and M6/M8) | vcm |
| sdm_int2 | s2p, s2n | en = 0 | through R2 to int1's outputs, which floated | vcm through R2 and OTA1's pulls |
| sdm_rep | rpf, rp1..rp3, rp, rn side | rep en = 0 | open at both ends | lvm through S5 |
| sdm_rep | sp, sn, gp, gn | rep en = 0 | off switches only | vss |
| sdm_rep | vop, von, vcms, fp, fn, fgp, fgn | rep en = 0 | between off devices | vss |
| sdm_rep | x (comparator tail), q, qb | rep en = 0 | leakage, and a bistable NOR latch | vss, and q = 0 |
| sdm_dac | t1c, t2c, p1pc, p1nc, p2pc, p2nc | en = 0 | between off main device and off cascode | their degeneration nodes |
| sdm_ref | ibr | en = 0 | sink off, sdm_rep's series switch open, XIBO off | vss |

An operating point of sdm_core and sdm_rep together, with no rshunt, converged through dynamic gmin stepping
with en = 0 at tt, ss_1v08_0c and ff_1v32_70c, and with en = 1, filt = 1, rep en = 0, clk = 0 at tt (a scratch
deck of the two cells with the kit's models, `ngspice -b`, 2026-12-21, schematic, on the first version of the
replica parks).

Left as they are: the internal nodes of series stacks in the replica's and the reference's static gates
(for example the NOR that makes bias_ok, whose three PMOS are all off while en = 0), and the OTA tail and
CMFB tail nodes of the three OTAs, which sit between an off mirror device and a pair whose gates are defined.

## Benches

- rshunt is gone from dacfilt, eld, ota1_stb, ota2_stb, rep_stb and rep_sweep, and eld's .ic on the latch.
  No bench holds an .ic or .nodeset.
- eld drives the comparator's en from its own source, low for the first 20 ns, so that the first decision starts
  from the cleared latch (q = 0) as the .ic did.
- ota2_stb and noise1 hold the comparator with clk and en low. Its inputs see the same reset-phase load as with
  en high, and its latch has one state. ota1_stb keeps en high with clk low, because with en low its extracted
  deck found no operating point at ss_1v08_0c, code 31 (last section).

## Runs
Every figure below is schematic, nominal sample, from `signoff sim signoff/sdm.toml BENCH --corner CORNER
--samples 0` on 2026-12-21, the cells of commit b7b7991 against the new cells, on one machine carrying
other work (load average about 9 on 8 cores). The crossed corner came from `signoff sim sweeps/sdm_sweeps.toml
dacfilt --corner ss_1v08_0c_rc_bcs --samples 0`.

### Whole chip at tt

| figure | cells of b7b7991 | new cells |
|---|---|---|
| cal: code | 16 | 16 |
| cal: held outputs 1 to 5, mV | 5.728, -47.068, -22.157, -8.636, -1.543 | 6.010, -47.090, -22.230, -8.678, -1.582 |
| cal: ready, us | 24.32 | 20.41 |
| cal: rc_err_pct (rc1, rc2) | 0.651 (-0.651, -0.567) | 0.840 (-0.840, -0.767) |
| cal: c1, c2, pF | 12.409, 3.0986 | 12.385, 3.0926 |
| cal: CPU, s / timepoints | 914 / 19,863 | 799 / 19,769 |
| startup: settle_us | 8.603 | 8.695 |
| startup: bias_ok_us, search_start_us | -0.704, 6.742 | -0.702, 6.742 |
| startup: CPU, s | 616 | 584 |

The search takes the same decisions, and held outputs 2 to 5 stay within 0.07 mV. The first held output moved
by +0.28 mV, more than the 0.2 mV we aimed at. ready comes 3.9 us earlier in cal, where en rises at 1 us with the
supply already up; in startup (en tied high, supply ramp) bias_ok and the search start are where they were.
The likeliest cause is ibr, which floated while en = 0 before: when en rose, the replica's sink pulled it down
and took charge from nb1, the dip that sdm_ref's comment describes, so Iref reached 80 % later. The first
decision then falls earlier after en, on bias lines that are less settled. This was not traced further.

Xm1 and Xm2, the copies on which cal reads R*C, are not touched by the change (sdm_int1 is as in b7b7991 and
sdm_int2's new pulls sit on nodes that the bench drives), yet both capacitances read 0.2 % lower. Their 1 MHz test
sine needs a fine time step in its window (under coarser numerics it has read tens of per cent), so we take this as the measurement moving with the loop's timepoints, not as a change of the
banks. The first version of the replica parks (outputs at vcm) read 1.19 % with ready at 27.45 us.

### Short benches

| bench | figure | corner | cells of b7b7991 | new cells |
|---|---|---|---|---|
| ota1_stb | pm_deg, code 0 / 31 | tt | 69.98 / 65.74 | 69.98 / 65.74 |
| | | ss_1v08_0c | 71.76 / 67.88 | 71.76 / 67.88 |
| | | ff_1v32_70c | 66.46 / 61.87 | 66.46 / 61.87 |
| ota1_stb | cm_pm_deg, code 0 / 31 | tt | 78.37 / 63.81 | 78.37 / 63.81 |
| | | ss_1v08_0c | 71.08 / 62.36 | 71.07 / 62.36 |
| | | ff_1v32_70c | 76.65 / 60.77 | 76.65 / 60.77 |
| ota2_stb | pm_deg, code 0 / 31 | tt | 67.52 / 64.39 | 67.51 / 64.38 |
| | | ss_1v08_0c | 71.93 / 69.76 | 71.93 / 69.82 |
| | | ff_1v32_70c | 61.96 / 58.24 | 61.95 / 58.23 |
| ota2_stb | cm_pm_deg, code 0 / 31 | tt | 64.46 / 58.07 | 64.45 / 58.06 |
| | | ss_1v08_0c | 61.81 / 57.97 | 61.80 / 58.09 |
| | | ff_1v32_70c | 63.21 / 55.56 | 63.21 / 55.56 |
| rep_stb | pm_deg, code 0 / 31 | tt | 70.91 / 65.71 | 70.90 / 65.70 |
| | | ss_1v08_0c | 74.28 / 68.77 | 74.27 / 68.76 |
| | | ff_1v32_70c | 65.36 / 59.52 | 65.35 / 59.51 |
| rep_stb | cm_pm_deg, code 0 / 31 | tt | 56.49 / 56.51 | 56.49 / 56.50 |
| | | ss_1v08_0c | 58.54 / 58.66 | 58.53 / 58.65 |
| | | ff_1v32_70c | 52.81 / 52.62 | 52.80 / 52.61 |
| ref_stb | pm_deg | tt, ss_1v08_0c, ff_1v32_70c | 74.09, 80.69, 67.11 | 74.09, 80.69, 67.11 |
| eld | delay_pct | tt, ss_1v08_0c, ff_1v32_70c | 0.1687, 0.4639, 0.1039 | 0.1674, 0.4639, 0.1034 |
| eld | spread_ns | tt, ss_1v08_0c, ff_1v32_70c | 0.192, 0.600, 0.120 | 0.178, 0.594, 0.111 |
| dacfilt | shift_pct | tt, ss_1v08_0c, ff_1v32_70c | 0.0835, 0.0202, 0.0774 | 0.0839, 0.0197, 0.0767 |
| dacfilt | shift_pct | ss_1v08_0c_rc_bcs | 0.0633 | 0.0632 |
| trip | up_v | tt, ss_1v08_0c, ff_1v32_70c | 0.98596, 0.98424, 0.97332 | 0.98596, 0.98416, 0.97340 |
| trip | hyst_mv | tt, ss_1v08_0c, ff_1v32_70c | 57.09, 57.72, 53.85 | 57.09, 57.64, 53.86 |
| rep_trip | held_mv | tt, ss_1v08_0c, ff_1v32_70c | 3.549, -75.456, 105.951 | 3.507, -75.495, 105.906 |
| noise1 | vn_uvrms | tt, ss_1v08_0c, ff_1v32_70c (70 C) | 21.21, 22.27, 20.11 | 21.21, 22.27, 20.11 |

### Operating points without rshunt, .ic or .nodeset

Runs whose log holds "stepping failed" or "Transient op" (counts over all analyses of the run; every other run
of the table above found its operating point directly or through dynamic gmin stepping):

| run | cells of b7b7991 (with rshunt) | new cells (no rshunt) |
|---|---|---|
| ota1_stb tt code 31 | 15 failed steppings, 5 transient ops | 15, 5 |
| ota2_stb tt code 31 | 15, 5 | 15, 5 |
| ota2_stb ss_1v08_0c code 31 | none | 15, 5 |
| ota2_stb ff_1v32_70c code 31 | none | 15, 5 |
| rep_stb tt code 31 | 10, 0 (source stepping) | 10, 0 |
| rep_stb ss_1v08_0c code 0 | none | 10, 0 (source stepping) |
| ref_stb ss_1v08_0c | 4, 0 | 2, 0 |
| eld ss_1v08_0c | none | 2, 0 |
| dacfilt ss_1v08_0c_rc_bcs | none | 6, 0 (source stepping) |

So dacfilt (also at ss_1v08_0c_rc_bcs), eld, rep_stb, noise1, trip and rep_trip find their operating point
without a transient fallback, while ota1_stb at tt and ota2_stb at all three corners still fall back at code 31.
ota2_stb at code 31 converged with rshunt at ss_1v08_0c and ff_1v32_70c on the cells of b7b7991, so a node of that deck still
has too little conductance at code 31, and it is none of the nodes listed above: the off nodes now all have a
path, and the comparator in these decks is held with en low. An op of the ota2_stb deck alone at tt, code 31,
failed the same way with itl1 = 2000, with KLU, with gminsteps = srcsteps = 100 and with pivrel = 1e-2, pivtol =
1e-15 (scratch copies of the run deck, 2026-12-21). The singular
nodes that ngspice names during source stepping (xref1.cz, xref.xota.zn) are capacitor nodes behind an rppd,
which lose their only conductance as the sources ramp, and do not point at the cause. The margins that these
runs print match those of b7b7991 within 0.12 deg, and their op_match_mv stays at or below 0.05 mV, so the transient
operating point they fall back on is the right one, but the runs do not meet the requirement yet.

## Not run

- rep_sweep (its rshunt is gone; the bench was not run on the new cells).
- ota1_stb on the extracted sdm_int1 (signoff/sdm_int1.toml): its rshunt was there for the extracted cell, and
  that deck has not been run without it.
- The amplified stop protocol and the whole-chip loop runs; cal and startup at ss_1v08_0c and ff_1v32_70c; any
  mismatch sample.

## rshunt back in ota1_stb and ota2_stb

The CI run of commit ba5f9d8 (2026-12-21, clean clone, 8 cores), the first with these cells and benches, found
no operating point for ota2_stb at ss_1v08_0c, code 31: gmin and source stepping failed and so did the transient
fallback ("Transient op failed, timestep too small"), so ota2_pm and ota2_cm_pm had no value there and the
planted fault on ota2_pm could not be judged. In the same run the extracted ota1_stb at code 31 (sdm_int1.toml)
fell back to transient operating points that had taken over 16 min of CPU a run when this was written, where the
run with rshunt had taken 515 s for all six. Both benches therefore carry `.options rshunt=1e12` again, with a
comment that says why. With it, ota2_stb ran at all three corners and both codes (`signoff sim signoff/sdm.toml
ota2_stb --corner tt,ss_1v08_0c,ff_1v32_70c --samples 0`, 2026-12-21, schematic): ota2_pm 58.23 deg and
ota2_cm_pm 55.56 deg at worst (ff_1v32_70c, code 31), as on the earlier cells; code 31 at every corner and code
0 at tt still reached their operating point through the transient fallback. The node that needs the shunt has
not been found.

The extracted ota1_stb at ss_1v08_0c, code 31 failed even with rshunt back: gmin, source stepping and the
transient fallback all failed ("trouble with node xref1.enb"). On copies of that run deck (2026-12-21), the
earlier comparator cell ran its transient fallback through, and so did the new cell with en high and clk low,
while the new cell with en low did not. So ota1_stb holds the comparator with en high. Which node of the
comparator's off state makes the difference was not traced.

## rshunt in eld

`make crossed` (2026-12-22) found no operating point for eld at ss_1v08_0c_rc_bcs (slow transistors, fast
passives): dynamic and true gmin stepping, source stepping and the transient fallback all failed. A copy of the
deck with the reference's earlier nulling resistor failed the same way, so the new resistor did not cause it.
Copies with `.options rshunt=1e12` or with a 54 um nulling resistor converged (0.447 and 0.448 %), and `itl1=2000`
did not. eld therefore carries `.options rshunt=1e12`, as ota1_stb and ota2_stb do, with a comment that says why;
tt, ss_1v08_0c and ff_1v32_70c read 0.167, 0.464 and 0.103 % with it (`signoff sim sweeps/sdm_sweeps.toml eld
--corner tt,ss_1v08_0c,ff_1v32_70c,ss_1v08_0c_rc_bcs --samples 0`, 2026-12-22, schematic), against 0.464 and 0.103
% at ss_1v08_0c and ff_1v32_70c in the CI run of commit f69eb63. The node that needs it has not been found.
