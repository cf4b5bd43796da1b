# sdm_int1 drawn

The first integrator is drawn by `layout/sdm_int1.tcl`, a Magic script on the kit's device generators
(mos, rppd, cap_cmim). `make gds` draws it in batch into build/layout/sdm_int1.gds (9 to 11 s), and
`make layout` draws it and runs `signoff run signoff/sdm_int1.toml` on it. The picture is
doc/sdm_int1_layout.png (`make layout_png`).

![sdm_int1](../sdm_int1_layout.png)

## Floorplan

The cell is 581.2 x 293.4 um (170,620 um2, signoff's sdm_int1.area_um2).

- The two bank sides sit at the bottom left, the resonator and CM sense chains beside them.
- Above them runs one row of bank switches, parking switches, code and enable inputs (row A).
- Then comes the channel, one Metal5 track a net (66 um high).
- On top are Rin, the input pair and the OTA with Rz, Cc and the CM lead capacitors (row B).

Every device pin is brought onto a Metal3 bar, and from there a Metal4 drop runs to its net's track. The
drops are placed by the script so that no two share an x where their spans overlap. Each track runs only
as far as its own drops. vdd and vss each have a wide track at both edges of the channel (one for row A,
one for row B), joined at the left end. The ports are labelled on their Metal5 tracks with the schematic's
names.

The OTA is drawn as a compact group to the right of the pair, partly in levels stacked upwards:

| column | level 0 | level 1 | level 2 | level 3 |
|---|---|---|---|---|
| fixed loads | XM3A, XM4A | XM4A, XM3A | XMLD, XMLP, XMOL | XMT |
| first-stage nodes | XM3B, XM4B, XMOP, XMON, XM5, XM6 | | | |
| second stage | XM7, XM8 | XMB, XMCT | | |
| CMFB | XMC1 to XMC4, XMOC, XMOD | | | |

Rz and Cc sit between the first-stage column and XM7/XM8, then the CM lead capacitors and XCLB (lb to
vss) close the row.

### Wiring of the sensitive nets

- x1p and x1n never enter the channel. Each has a Metal5 track over the row, along the gap between the two
  rows of the pair (5 um apart, with tail between them), from the pair to Rz.
- The pair's sources, dummies and n-tap rings are strapped on Metal4 to one ring bar a row, so that tail
  leaves the pair by one drop a row instead of two to four a finger beside the drains and gates. The
  OTA's other devices strap their source to the ring bar wherever source and bulk are one net.
- The summing nodes and outputs sit in one fixed group of tracks (s1p vcm s1n enb ib1 vop vcms von), so
  that no summing node runs beside an output, with 1.5 um spaces to their neighbours instead of 0.5 um.
- The Rg arm chains that end on the summing nodes and the CM sense chains come first beside the n-side
  bank, and each chain starts with its summing-node or output end. Each bank's output leaves from its
  top-right corner dummy, the one nearest the OTA.
- The code and enable inputs are a few um long each and far apart, so they share one track.

The OTA's remaining internal nets (zp, zn, vcmc, cd2, ctail, lb) still use channel tracks, at the top
of the channel beside row B. They are short except lb (278 um, to XCLB) and vcmc (192 um).

## Matching

- **Banks.** Each side is an 11 x 11 array of 11.54 um units at 14 um pitch, 9 x 9 inside a ring of 40
  dummies. The inner assignment is symmetric under a half turn about the centre, so every weight has its
  centroid on the centre. Each column holds at most three parts of one net. The table lists them bottom to
  top (F Cfix, A to E weights 16 to 1, X dummy).

  | column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
  |---|---|---|---|---|---|---|---|---|---|
  | parts | F7 X2 | F9 | F7 C2 | A8 D1 | B4 E1 B4 | D1 A8 | C2 F7 | F9 | X2 F7 |

  Top plates join on TopMetal1 strips (3 um bridges between units) and leave each part on TopMetal2.
  Bottom plates join on Metal5 along each row and round the edge, with no Metal5 under the bridges.
  Dummies have both plates on the output. Every unit is its own cap_cmim instance.
- **Input pair.** 20 single 15/2 um fingers in two rows, ABAB over BABA, with a dummy at each row end (all
  terminals on tail). Each finger has its own n-tap ring on tail.
- **Fixed loads.** XM3A and XM4A are drawn as two single 6/12 um fingers each, in a common-centroid
  square (A B over B A). LVS merges each pair of fingers into the schematic's ng = 2 device. XM3B and
  XM4B stand side by side below the first-stage nodes.
- **Rin.** 10 straight segments a side, interleaved P N P N, with a dummy segment on vss at each end.
  The Rg arms (RGP1 with RGN1, RGP2 with RGN2) and the CM sense resistors are interleaved in pairs too.
- Cc and the CM lead capacitors are drawn as side-by-side pairs.

## Schematic changes

- Every bank unit is its own cap_cmim instance, so that each draws its own mismatch. Before that the 46
  Cfix units shared one draw.
- Every rppd is one straight device (b = 0) whose l is the effective length of the former bent device. For
  Rin, 389 um replaces 37.76 um with b = 9, and the kit's model gives 100.011 against 100.013 kOhm.
- The chains are drawn as straight segments. Each segment adds two ends to the chain, so the segments
  are drawn short by what the extra ends add. Rin is 10 x 38.655 um (100.011 kOhm), an Rg arm or CM
  sense resistor 20 x 98.19 um, and the shunt 4 x 96.295 um. With 10 x 38.9 um, Rin read 100.641 kOhm
  (+0.63 %). These values come from ngspice op runs of the kit's rppd at typical. LVS takes the
  0.63 % shorter body within its 1 %.

The unit split costs simulation time. It adds 142 circuit equations to the whole modulator (2162 to 2304).
We ran the first 20 us of the loop deck at tt (a copy of benches/loop.sp cut at 20 us, schematic). It took
299.6 s of analysis time against 280.1 s before (+6.9 %), with the same number of accepted timepoints
(about 10,000). The two runs were side by side on the loaded machine.

ota1_stb at tt, schematic (`signoff sim signoff/sdm.toml ota1_stb --corner tt --samples 0`), before and
after both changes:

| code | pm_deg | cm_pm_deg | ugf_mhz | dc_gain_db | idd_ua |
|---|---|---|---|---|---|
| 0, before | 63.062 | 71.19 | 25.474 | 65.318 | 57.772 |
| 0, after | 63.062 | 71.189 | 25.474 | 65.318 | 57.772 |
| 31, before | 59.027 | 63.28 | 25.942 | 65.317 | 57.772 |
| 31, after | 59.027 | 63.28 | 25.942 | 65.317 | 57.772 |

## Results

`signoff run signoff/sdm_int1.toml --only drc`, `--only lvs` and `--only faults`, and
`signoff extract signoff/sdm_int1.toml`, on the drawn cell:

| check | result | time |
|---|---|---|
| drc (kit KLayout deck) | 0 errors; density and antenna rules not run | 18 to 35 s |
| lvs (Magic, netgen) | match | 5 to 7 s |
| extraction (capacitance only) | 5.46 pF of wiring (sum of the C elements) | 5 s |
| faults | bank_unit_wrong_side caught by lvs | 22 s |

The whole `make layout` was not run, since its spec row simulates both codes at all three corners.

### Wiring capacitance

Per-net totals on the extracted netlist (`signoff extract signoff/sdm_int1.toml`, tt), each the sum of
the C elements on the net (to ground and coupling). Before is the cell as drawn up to commit a5fbe88,
with its schematic (XM3 and XM4 alone, Cc 21.5 um), extracted in the same way. After is this layout.

| net | before, fF | after, fF | largest parts after, fF |
|---|---|---|---|
| x1p | 176.5 | 89.3 | tail 44.4, vss 19.1, s1p 14.6, x1n 4.0 |
| x1n | 189.3 | 94.6 | tail 45.4, vss 19.5, s1n 14.4, x1p 4.0 |
| vop | 491.4 | 449.8 | vss 239.1, s1n 102.5, bn_t4 30.2 |
| von | 500.5 | 456.3 | vss 241.3, s1p 102.7, bp_t4 30.1 |
| s1p | 569.1 | 502.8 | von 102.7, vss 89.6, tail 68.6, bp_t4 57.0 |
| s1n | 589.6 | 533.7 | vop 102.5, vss 86.8, tail 68.6, bn_t4 56.9 |
| tail | 357.2 | 252.7 | s1n 68.6, s1p 68.6, x1n 45.4, x1p 44.4 |
| ib1 | 134.7 | 145.1 | vdd 80.3, vss 18.4, enb 18.4 |
| vcmc | 63.0 | 48.2 | vss 21.9, ctail 9.8, von 7.0 |
| vcms | 74.4 | 34.0 | vss 16.3, ctail 3.7 |
| zp / zn | 14.1 / 14.6 | 17.2 / 20.3 | |
| cd2 / ctail | 30.3 / 35.2 | 25.3 / 38.9 | |
| lb | | 149.1 | vss 108.4 |
| all nets | 5586.6 | 5461.9 | |

Most of what x1p, x1n and tail still carry is inside the pair's own device cells. We extracted the pair
alone (its two rows and Rin, no channel) with Magic. Each 15/2 um finger cell holds 3.9 fF from gate
to bulk and 2.4 fF from drain to bulk (its guard ring and n-well), which makes 34 fF of x1p to tail and
52 fF of s1p to tail over the pair. The outputs are held by the bank. Wider spaces beside the output
tracks (2 um instead of 1.5 um, in a trial not kept) moved them by under 2 fF, so most of their 240 fF
to vss is the bank's Metal5 bottom-plate sheet. Each unit's own plate edge gives about 1.1 fF to the
summing node (about 100 fF a side, in parallel with C1).

### Phase margin

ota1_stb on the extracted cell, one `signoff sim signoff/sdm_int1.toml ota1_stb --samples 0` a corner
(`--at code=0` and `--at code=31` at ff_1v32_70c, one run each), on this layout:

| corner | code | pm_deg | ugf_mhz | cm_pm_deg | dc_gain_db | idd_ua |
|---|---|---|---|---|---|---|
| tt | 0 | 62.39 | 20.25 | 71.23 | 66.12 | 59.67 |
| tt | 31 | 58.49 (CI run of 2026-12-20, with rshunt in the bench) | 21.09 | 53.62 | | |
| ff_1v32_70c | 0 | 58.94 | 18.80 | 64.57 | 64.59 | 67.44 |
| ff_1v32_70c | 31 | 54.97 | 19.55 | 49.76 | 64.57 | 66.91 |

The row misses at ff_1v32_70c, code 31, by 0.03 deg. On the schematic the same bench read 65.74 deg at
tt, code 31 (`--schematic --at code=31`). Before this layout, the same bench on the extracted cell of
commit a5fbe88 read 48.7 deg at tt, code 0 (62.9 deg on the schematic). That run is not repeated here.

The tt run at code 31 gave no value. Its operating points did not converge directly: the op and the
first ac analysis each fell through dynamic gmin, true gmin and source stepping to a transient op,
which succeeded (out_cm 0.612 V, out_diff 8 uV), and the run was stopped at the bench's 30 minutes
during the next one. The ff_1v32_70c run at code 31 took the same path and ended in 22 minutes. At
code 0 both corners converged by dynamic gmin stepping. The schematic at tt, code 31, converged
directly and took about 6 minutes. The extracted cell of commit a5fbe88, with its own schematic, failed
dynamic and true gmin stepping at tt, code 31, in the same way (that run was stopped after 9 minutes),
so the slow operating point does not come from this layout.

### Compensation trials on the extracted cell

Attempts at the extracted row, each a copy of the project with the nulling resistor (XRZP/XRZN, and the
layout script's Rz chain) and Cc (XCCP/XCCN, and the script's Cc) changed together, drawn, extracted and
run with `signoff sim signoff/sdm_int1.toml ota1_stb --corner ff_1v32_70c --at code=31` (2026-12-20):

| Rz, um | Cc, um | pm_deg | ugf_mhz | result |
|---|---|---|---|---|
| 50 | 23.5 | 54.97 | 19.55 | as drawn |
| 70 | 23.5 | 49.68 | 25.87 | worse: the zero moves below the output pole |
| 60 | 23.5 | | | run stopped before it ended (its operating point stepped through failures) |
| 40 | 23.5 | | | run stopped before it ended |
| 50 and 40 | 25.5 | | | runs stopped before they ended |

A larger Cc also lowers the unity-gain frequency, which already sits at 19 to 20 MHz on the extracted cell
against the plan's 25 MHz. The output's capacitance (the ring dummies below) is the lever that costs
neither.

## Open points

- ota1_pm misses at ff_1v32_70c, code 31 (54.97 deg, also in the CI run of 2026-12-20). tt at code 31 gave
  no value within 30 minutes until the bench set rshunt; the CI run read 58.49 deg there.
- The 40 ring dummies of each bank side have both plates on the output, so they hold 40 of the 121 unit
  plates on it. By area that is about a third of the output's 240 fF to vss (an estimate, not extracted
  apart). Taking the ring dummies onto vss needs the Metal5 row strips cut at the ring and the rows
  joined another way, which has not been drawn.
- s1p to von and s1n to vop carry about 103 fF, about 0.85 % of C1 at code 16. This sits in parallel
  with the bank and is not in the replica. About 1.1 fF of it per unit is what Magic extracts between
  the two plates of a lone cap_cmim unit, next to the device itself. A single-unit extraction gave
  1.12 fF. We have not checked whether the kit's cap_cmim model already holds this edge capacitance.
- Most of the remaining capacitance on x1p, x1n and tail is inside the pair's finger cells, each with
  its own guard ring. One ring round each row may cut it. The ring's share has not been separated from
  that of the n-well under the gate and drain, and no such pair has been drawn.
- The replica (sdm_rep) and Rref (sdm_ref) are not drawn. To keep Rr/Rin, Cr/C1 and Rref/Rin, they must
  be drawn the same way (straight segments of the same width and length, units of the same size).
- No density fill. Antenna rules are not run.
- Row B is shorter than row A, and the channel height is a fixed 66 um.

## Traps met on the way to a clean run

- A via on a guard ring's label sits on the bottom gate contact of a single-finger device. Magic's own
  extraction of the hierarchical GDS showed no short, but signoff's flattened GDS shorted every such gate to
  its bulk. Rings are now tapped at a corner.
- The kit's single-finger devices under 2 um (0.15, 0.3, 0.5 and 1 um wide) break M1.b, M1.d, M2.b, M2.d
  or V1.b as generated with guard ring and contact vias. They are drawn bare, with Metal1 pads, their own
  vias beside the device, and a tap below. XM3B and XM4B (1.6 um) are drawn the same way.
- botc 0 on multi-finger devices broke pSD.i and pSD.j at the guard ring. With both gate contacts, the
  kit's Metal2 over the gate bar of fingers 0.5 um and longer breaks M2.b. Those devices use viagate 0
  and take their gate through one via of the script's own between two strips.
- Multi-finger cells label only nf of their nf + 1 strips. The script places the last one by pitch.
- EXTBlock must cover the whole rppd (body and heads). On the heads alone, LVS found no resistor.
  layout/extblock.py adds it over each rppd cell's pSD.
- In one trial, Magic extracted its own serpentine rppd with a length in mm and a negative width. That is
  why the chains are straight segments joined by Metal2 and Metal3.
- A drop from a device in an upper level can be blocked by the drops of the level below. A narrow device
  whose pin bar is only 1.4 um long (XMOP, XMON) found no free x above XM3B and XM4B, so it sits in
  level 0.
