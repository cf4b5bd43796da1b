# sdm_int1 drawn: first cut

The first integrator is drawn by `layout/sdm_int1.tcl`, a Magic script on the kit's device generators
(mos, rppd, cap_cmim). `make gds` draws it in batch into build/layout/sdm_int1.gds (9 to 11 s), and
`make layout` draws it and runs `signoff run signoff/sdm_int1.toml` on it. The picture is
doc/sdm_int1_layout.png (`make layout_png`).

![sdm_int1](../sdm_int1_layout.png)

## Floorplan

The cell is 581.4 x 293.5 um (170,620 um2, signoff's sdm_int1.area_um2).

- The two bank sides sit at the bottom left, the resonator and CM sense chains beside them.
- Above them runs one row of bank switches, parking switches, code and enable inverters (row A).
- Then comes the channel, one Metal5 track a net (66 um high).
- On top are Rin, the input pair, the OTA devices, Rz, Cc and the CM lead capacitors (row B).

Every device pin is brought onto a Metal3 bar, and from there a Metal4 drop runs to its net's track. The
drops are placed by the script so that no two share an x where their spans overlap. vdd and vss each have
a wide track at both edges of the channel (one for row A, one for row B), joined at the left end. The
summing nodes and outputs sit in one fixed group of tracks (s1p vcm s1n enb ib1 vop vcms von), so that no
summing node runs beside an output. The ports are labelled on their Metal5 tracks with the schematic's
names.

The area above XM3 and XM4 (about 19 x 47 um, x = 167 to 186 um, y = 247 um to the top) is left empty
for the large half of the split first-stage load. Drops from there can cross XM3 and XM4 on Metal4.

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

From `make layout` on 2026-12-20 (53 s wall on a loaded 8-core machine, 39 s in an earlier run; extracted):

| check | result | time |
|---|---|---|
| drc (kit KLayout deck) | 0 errors; density and antenna rules not run | 25 s |
| lvs (Magic, netgen) | match | 10 s |
| pex (capacitance only) | 5.59 pF of wiring (sdm_int1.wiring_fF) | 9 s |
| faults | bank_unit_wrong_side caught by lvs | 19 s |
| spec ota1_pm | not measured: 6 of 6 runs stop with "unknown subckt ... sdm_int1_ota" | 12 s |

`signoff extract signoff/sdm_int1.toml` alone takes 6 to 7 s. ota1_stb builds the integrator from
sdm_int1_ota and sdm_int1_fb to open the loop at the OTA outputs, and the flat extracted netlist has neither.
So the extracted phase margin needs a bench that opens the loop outside the cell.

Extracted wiring capacitance on the sensitive nets (sum over all neighbours, and the largest parts):

| net | total, fF | largest parts, fF |
|---|---|---|
| s1p | 569 | von 104, vss 91, bp_t4 57, s1n 13 |
| s1n | 590 | vop 106, vss 77, bn_t4 57, s1p 13 |
| vop | 491 | vss 237, s1n 106, von 15 |
| von | 501 | vss 244, s1p 104 |
| x1p / x1n | 177 / 189 | |
| tail | 357 | |

ota1_stb's wiring estimates are 50 fF on each summing node and 150 fF on each output. The extracted loads
are larger. Before the fixed track group, s1p ran beside vop: s1p to vop was 32 fF against 1 fF for s1n
to von, which takes from one side of the bank only, and s1p to s1n was 59 fF. The group brought these to
0.1, 2.3 and 12.5 fF.

## Open points

- ota1_pm on the extracted netlist is not measured (see above).
- s1p to von and s1n to vop carry 104 and 106 fF, about 0.85 % of C1 at code 16. This sits in parallel
  with the bank and is not in the replica. About 1.1 fF of it per unit is what Magic extracts between
  the two plates of a lone cap_cmim unit, next to the device itself. A single-unit extraction gave
  1.12 fF. We have not checked whether the kit's cap_cmim model already holds this edge capacitance.
  Narrow top-plate bridges and no Metal5 under them had taken the coupling from 137 to 107 fF on an
  earlier floorplan.
- The replica (sdm_rep) and Rref (sdm_ref) are not drawn. To keep Rr/Rin, Cr/C1 and Rref/Rin, they must
  be drawn the same way (straight segments of the same width and length, units of the same size).
- No density fill. Antenna rules are not run.
- The area has had one pass only. Row B is shorter than row A, and the channel height is a fixed 66 um.

## Traps met on the way to a clean run

- A via on a guard ring's label sits on the bottom gate contact of a single-finger device. Magic's own
  extraction of the hierarchical GDS showed no short, but signoff's flattened GDS shorted every such gate to
  its bulk. Rings are now tapped at a corner.
- The kit's single-finger devices under 2 um (0.15, 0.3, 0.5 and 1 um wide) break M1.b, M1.d, M2.b, M2.d
  or V1.b as generated with guard ring and contact vias. They are drawn bare, with Metal1 pads, their own
  vias beside the device, and a tap below.
- botc 0 on multi-finger devices broke pSD.i and pSD.j at the guard ring. With both gate contacts, the
  kit's Metal2 over the gate bar of fingers 0.5 um and longer breaks M2.b. Those devices use viagate 0
  and take their gate through one via of the script's own between two strips.
- Multi-finger cells label only nf of their nf + 1 strips. The script places the last one by pitch.
- EXTBlock must cover the whole rppd (body and heads). On the heads alone, LVS found no resistor.
  layout/extblock.py adds it over each rppd cell's pSD.
- In one trial, Magic extracted its own serpentine rppd with a length in mm and a negative width. That is
  why the chains are straight segments joined by Metal2 and Metal3.
