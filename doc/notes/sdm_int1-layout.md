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
| CMFB | XMC1 to XMC4, XMOC, XMOD, XMOVP, XMOVN | | | |

Rz and Cc sit between the first-stage column and XM7/XM8, then the CM lead capacitors and XCLB (lb to
vss) close the row.

### Wiring of the sensitive nets

- x1p and x1n never enter the channel. Each has a Metal5 track over the row, along the 7 um gap between
  the two rows of the pair (5 um apart, with tail between them), from the pair to Rz.
- Each pair unit has its drain bar near the cell edge next to that gap, over the drain strip only, so that
  the drain drops are 3 to 8 um long and run along no finger. The gate drops run down beside the cells.
- The pair's sources, dummies and n-tap rings are strapped on Metal4 to one ring bar a row, so that tail
  leaves the pair by one drop a row instead of two to four a finger beside the drains and gates. The
  OTA's other devices strap their source to the ring bar wherever source and bulk are one net.
- The summing nodes and outputs sit in one fixed group of tracks (s1p vcm s1n enb ib1 vop vcms von), so
  that no summing node runs beside an output, with 1.5 um spaces to their neighbours instead of 0.5 um.
- The Rg arm chains that end on the summing nodes and the CM sense chains come first beside the n-side
  bank, and each chain starts with its summing-node or output end. Each bank's output leaves its top-right
  inner unit, the one nearest the OTA, on Metal4 through a gap in the dummy ring.
- The code and enable inputs are a few um long each and far apart, so they share one track.

The OTA's remaining internal nets (zp, zn, vcmc, cd2, ctail, lb) still use channel tracks, at the top
of the channel beside row B. They are short except lb (to XCLB) and vcmc.

## Matching

- **Banks.** Each side is an 11 x 11 array of 11.54 um units at 14 um pitch, 9 x 9 inside a ring of 40
  dummies. The inner assignment is symmetric under a half turn about the centre, so every weight has its
  centroid on the centre. Each column holds at most three parts of one net. The table lists them bottom to
  top (F Cfix, A to E weights 16 to 1, X dummy).

  | column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
  |---|---|---|---|---|---|---|---|---|---|
  | parts | F7 X2 | F9 | F7 C2 | A8 D1 | B4 E1 B4 | D1 A8 | C2 F7 | F9 | X2 F7 |

  Top plates join on TopMetal1 strips (3 um bridges between units) and leave each part on TopMetal2.
  The inner units' bottom plates join on Metal5 along each row, and the rows are joined by Metal5 in the
  corners between units, so that no Metal5 lies under the bridges. The 40 ring dummies and the four inner
  dummies have both plates on vss, on their own Metal5 round the edge, which goes to the vss track from
  the top-right corner dummy. Every unit is its own cap_cmim instance.
- **Input pair.** 12 units of two 12.5/2 um fingers in two rows, ABAB over BABA, with a dummy unit at
  each row end (all terminals on tail). Row 1 is shifted by 1.6 um against row 0. Each unit has its drain
  strip between its two sources and its own n-tap ring on tail. LVS merges the 12 fingers a side into the
  schematic's w = 150u, l = 2u.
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

`signoff run signoff/sdm_int1.toml -j 2` of 2026-12-20 on commit 3615f91 (extracted):

| check | result | time |
|---|---|---|
| drc (kit KLayout deck) | 0 errors; density and antenna rules not run | 170 s (loaded machine) |
| lvs (Magic, netgen) | match | 8 s |
| pex (capacitance only) | 5.17 pF of wiring (sum of the C elements) | 7 s |
| spec | ota1_pm met at all six runs, 58.96 to 69.02 deg | 1226 s |
| faults | bank_unit_wrong_side caught by lvs | 21 s |

That run ended SIGNOFF FAIL only because signoff/pending still held the ota1_pm row, which is removed now.
The CI run of commit 90eb3c5 (clean clone, 2026-12-20) ended SIGNOFF PASS for sdm_int1.toml with the same six
margins (58.96 to 69.02 deg, extracted) in 515 s.

### Wiring capacitance

Per-net totals on the extracted netlist (`signoff extract signoff/sdm_int1.toml`), each the sum of the C
elements on the net (to ground and coupling). The first column is the cell as drawn up to commit a5fbe88,
with its schematic (XM3 and XM4 alone, Cc 21.5 um). The second is commit fd09d68 (single-finger pair,
ring dummies on the outputs), the third this layout (commit 3615f91).

| net | a5fbe88, fF | fd09d68, fF | 3615f91, fF | largest parts in 3615f91, fF |
|---|---|---|---|---|
| x1p | 176.5 | 89.3 | 47.2 | vss 15.8, s1p 10.7, tail 10.4, x1n 3.6 |
| x1n | 189.3 | 94.6 | 52.1 | vss 16.3, tail 10.8, s1n 10.6, lb 6.4 |
| vop | 491.4 | 449.8 | 334.0 | vss 157.8, s1n 72.8, bn_t4 27.1 |
| von | 500.5 | 456.3 | 332.6 | vss 160.2, s1p 72.5, bp_t4 27.0 |
| s1p | 569.1 | 502.8 | 480.6 | vss 109.3, von 72.5, tail 58.3, bp_t4 57.0 |
| s1n | 589.6 | 533.7 | 513.2 | vss 108.5, vop 72.8, tail 58.8, bn_t4 56.9 |
| tail | 357.2 | 252.7 | 151.8 | s1n 58.8, s1p 58.3, x1n 10.8, x1p 10.4 |
| ib1 | 134.7 | 145.1 | 147.8 | vdd 80.2, enb 20.1, vss 18.8 |
| vcmc | 63.0 | 48.2 | 48.0 | vss 22.2, ctail 9.8 |
| vcms | 74.4 | 34.0 | 35.1 | vss 17.0 |
| zp / zn | 14.1 / 14.6 | 17.2 / 20.3 | 17.1 / 20.3 | |
| cd2 / ctail | 30.3 / 35.2 | 25.3 / 38.9 | 23.3 / 39.1 | |
| lb | | 149.1 | 149.2 | vss 108.6 |
| all nets | 5586.6 | 5461.9 | 5169.9 | |

The ring dummies on vss took 81 fF of each output's capacitance to vss and 30 fF of its coupling to the
opposite summing node. Their plates now face the summing nodes' exits and edge units, which added about
27 fF from each summing node to vss. Each unit's own plate edge gives about 1.1 fF to the summing node.

### Phase margin

ota1_stb on the extracted cell, from the signoff run above (commit 3615f91):

| corner | code | pm_deg | ugf_mhz | cm_pm_deg | dc_gain_db | idd_ua |
|---|---|---|---|---|---|---|
| tt | 0 | 66.60 | 21.12 | 68.73 | 66.13 | 59.68 |
| tt | 31 | 62.87 | 22.05 | 54.20 | 66.12 | 59.27 |
| ss_1v08_0c | 0 | 69.02 | 21.99 | 61.34 | 66.50 | 52.65 |
| ss_1v08_0c | 31 | 64.42 | 24.00 | 56.93 | 66.32 | 51.96 |
| ff_1v32_70c | 0 | 62.83 | 19.53 | 65.84 | 64.59 | 67.45 |
| ff_1v32_70c | 31 | 58.96 | 20.34 | 50.67 | 64.58 | 68.06 |

The layout of commit fd09d68 read 62.39 and 58.49 deg at tt, 64.45 and 59.80 at ss_1v08_0c, and 58.95 and
54.97 at ff_1v32_70c, codes 0 and 31 (CI run of 2026-12-20, extracted), so the row missed at ff_1v32_70c,
code 31. The schematic reads 61.9 deg there. At code 31 every corner's operating point still falls back
through gmin and source stepping to a transient one, and those three runs took 9 to 11 minutes each in the
run above (code 0: 2 minutes).

### What moved the phase margin

To find which parasitics cost the margin, we ran the deck that signoff wrote for ff_1v32_70c, code 31, on
the extracted cell of fd09d68 by hand in ngspice, with chosen C elements of the opened cell scaled. The
closed copy of sdm_int1 that only serves op_match_mv was left out, which made a run take about 70 s. The
unchanged deck read 54.97 deg, as in signoff.

| C elements of the extracted cell (fd09d68) | pm_deg |
|---|---|
| as extracted | 54.97 |
| every C element removed | 64.30 |
| all on x1p and x1n removed (89 and 95 fF) | 61.22 |
| all on x1p and x1n halved | 58.05 |
| x1p and x1n to tail removed (44 and 45 fF) | 57.43 |
| x1p to s1p and x1n to s1n removed (15 fF each) | 56.46 |
| x1p and x1n to vss removed (19 fF each) | 56.00 |
| all on s1p and s1n removed | 57.15 |
| outputs to vss removed (240 fF each) | 56.29 |
| outputs to vss at two thirds (the ring dummies' share by area) | 55.43 |
| s1p to von and s1n to vop removed (103 fF each) | 55.01 |
| zp and zn removed | 54.87 |

A femtofarad on a first-stage node is worth about ten on an output, and one to the node's own summing node
about twice one to tail or vss. About half of x1p's 44 fF to tail sat in the pair's guard rings. The kit's
15/2 um single-finger cell, extracted alone with Magic, holds 2.44 fF from drain to its guard ring, 0.42 fF
from drain to substrate, 0.84 fF from drain to gate and 0.52 fF from drain to source. In the kit's
two-finger cell the middle strip holds only 0.49 fF to the ring, since the outer strips stand between.
The pair is therefore drawn as two-finger units with the drain in the middle, and the drain bars sit next
to the track gap, so that no drain drop runs along a finger. Five two-finger units a side (15 um) cannot
share a centroid in two rows, so the fingers are 12.5 um and there are six units a side.

Each step on ff_1v32_70c, both codes (`signoff sim signoff/sdm_int1.toml ota1_stb --corner ff_1v32_70c
--samples 0`, 2026-12-20, extracted):

| layout | x1p, fF | vop, fF | pm_deg, code 0 | pm_deg, code 31 |
|---|---|---|---|---|
| fd09d68 | 89.3 | 449.8 | 58.95 | 54.97 |
| two-finger pair units | 47.2 | 454.6 | 62.40 | 58.60 |
| and ring dummies on vss (3615f91) | 47.2 | 334.0 | 62.83 | 58.96 |

### Compensation trials on the extracted cell

These trials were made on the layout of fd09d68, before the pair was redrawn. Attempts at the extracted
row, each a copy of the project with the nulling resistor (XRZP/XRZN, and the
layout script's Rz chain) and Cc (XCCP/XCCN, and the script's Cc) changed together, drawn, extracted and
run with `signoff sim signoff/sdm_int1.toml ota1_stb --corner ff_1v32_70c --at code=31` (2026-12-20):

| Rz, um | Cc, um | pm_deg | ugf_mhz | result |
|---|---|---|---|---|
| 50 | 23.5 | 54.97 | 19.55 | as drawn |
| 70 | 23.5 | 49.68 | 25.87 | worse: the zero moves below the output pole |
| 60 | 23.5 | | | run stopped before it ended (its operating point stepped through failures) |
| 40 | 23.5 | | | run stopped before it ended |
| 50 and 40 | 25.5 | | | runs stopped before they ended |

A larger Cc also lowers the unity-gain frequency, which sat at 19 to 20 MHz on that extracted cell
against the plan's 25 MHz. Rz and Cc are left as they were.

## Open points

- With Cc at 0.91 pF (ota1-margin-fast-cold.md), the least extracted margin at the locked corners is 62.88 deg
  (ff_1v32_70c, code 31), and 58.16 deg over every crossed corner and supply and temperature end that gave a value (ff_1v32_0c,
  code 31, crossed-corners.md). The tables above are of the earlier cells. x1p and x1n still carry about 16 fF each to
  vss, mostly along their Metal5 tracks over the fixed loads to Rz, and 3.6 fF to each other.
- s1p to von and s1n to vop carry about 73 fF, about 0.6 % of C1 at code 16. This sits in parallel
  with the bank and is not in the replica. About 1.1 fF of it per unit is what Magic extracts between
  the two plates of a lone cap_cmim unit, next to the device itself. A single-unit extraction gave
  1.12 fF. We have not checked whether the kit's cap_cmim model already holds this edge capacitance.
- The pair's fingers are 12.5 um in the layout and 15 um in the schematic (ng = 10). LVS compares the
  merged width only. A schematic with the drawn fingers (ng = 12 of 12.5 um, junction areas and perimeters as
  Magic extracts them) read ota1_pm 61.94 deg and noise 22.27 uV at worst (signoff sim ota1_stb and noise1 at
  tt, ss_1v08_0c and ff_1v32_70c, 2026-12-20), with LVS still matching. It is not in main: with it and the
  replica comparator's weak tail, the CI run of commit 13f489c stopped the tt loop at vin_fs = -0.5 at a
  clock edge, so the cells stay as in the CI run of commit 90eb3c5 until that stop is understood.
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
