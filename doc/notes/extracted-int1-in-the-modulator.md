# Extracted first integrator in the modulator's benches

The modulator's benches can take the drawn sdm_int1 instead of cells/sdm_int1.spice through a [[cell]] in
signoff/sdm.toml:

    [[cell]]
    name = "sdm_int1"
    layout = "build/layout/sdm_int1.gds"
    parasitics = "c"
    extracted = "build/pex/sdm_int1.spice"

`make pex` writes that netlist. `signoff extract signoff/sdm_int1.toml sdm_int1` gives signoff's flat Magic
extraction, and layout/merge_fingers.py merges the parallel fingers of each MOS into one instance. signoff
accepts it (netgen match, every C element of the extraction kept), and it simulates as Magic's netlist does
(table below). The key is not in sdm.toml yet, because with the decks' numerics a loop run on the extracted
cell still costs about twice the schematic's.

## Loop cost

**Seen.** With the [[cell]] key alone, a loop run at tt (vin_fs = 0) was stopped unfinished after 3,728 s of
CPU, where the schematic deck beside it took 2,108 s. With merged fingers it was stopped again, after 3,515 s,
where the schematic deck beside it finished in 1,739 s (runs below).

**Cause.** Two things, of which the second costs most.

- Magic extracts every gate stripe as its own device. LVS merges parallel devices before it compares, so the
  match hides this, but ngspice evaluates each finger. The resistor chains are drawn as straight segments
  (sdm_int1-layout.md) and every bank unit is its own cap_cmim.
- Magic extracts each rppd body as a net of its own, which no device touches. It is coupled by capacitance
  only (to vss, to the neighbouring bodies and to nearby wires), and signoff ties it to ground through 1e15
  Ohm. At the operating point, where capacitors are open, such a node has 1e-15 S on its diagonal, which is
  exactly the decks' pivtol. Sparse 1.3 cannot pivot on it and picks an order that leaves about 34,000
  fill-ins, eight times the schematic's. Factoring then takes more time than loading the devices.

| element | schematic | Magic's extraction | after make pex |
|---|---|---|---|
| MOS | 79 | 414 (8 shorted dummies on tail) | 80 (the dummies as one instance) |
| rppd | 11 | 148 | 148 |
| cap_cmim | 159 | 247 (88 with both plates on vss) | 247 |
| C elements | none | 1,785 (5.17 pF, 1.64 pF of it on the 148 body nets) | 1,785 |

The first 6 us of the loop deck at tt (the signoff deck of the runs below, cut at 6 us and run by hand in
ngspice, 2026-12-20) show where the time goes. Every variant took the same timepoints within 1 %.

| netlist of int1, numerics | fill-ins | load, s | factor, s | analysis, s |
|---|---|---|---|---|
| schematic, deck as it is | 4,202 | 79.0 | 9.2 | 94.8 |
| schematic, KLU | 2,417 | 74.3 | 4.6 | 85.4 |
| Magic's extraction, deck as it is | 33,608 | 136.6 | 127.4 | 292.1 |
| merged (ng), deck as it is | 33,916 | 90.4 | 140.1 | 255.4 |
| merged (ng), KLU | 6,088 | 69.0 | 6.5 | 83.8 |
| merged (ng), pivtol 1e-18 | 6,854 | 92.2 | 16.2 | 120.1 |
| merged (ng), the body nets' 1e15 Ohm made 1e12 Ohm | 6,854 | 88.5 | 15.5 | 115.4 |
| merged (ng), without the body nets and their C elements | 5,899 | 76.9 | 11.6 | 97.5 |
| merged (ng), without any C element | 5,192 | 76.0 | 9.8 | 94.1 |

These runs shared the machine with other work, so the load time of one netlist varies by about 20 % from run
to run. The merge takes about a third off the load time. Of the solver options, only KLU brought the extracted
cell to the schematic's cost over those 6 us (a whole loop run with KLU is below). KLU changes the numerics of every whole-chip deck, and
timestep-too-small-at-clock-edges.md has not shown yet that it keeps the circuit's behaviour at every corner,
so the decks keep Sparse 1.3 for now. Note that the kit's rppd model already carries its body's capacitance to
its third terminal (cax and cpx in resistors_mod.lib), so the body nets' capacitance to vss may be counted
twice. That was not checked.

## Merging fingers

layout/merge_fingers.py merges MOS lines that have the same gate, bulk, model, l and other parameters and the
same drain and source in either order. The merged line keeps the first finger's name and place, its w and l,
and m set to the number of fingers. Its as, ad, ps and pd are the fingers' means (a finger with drain and
source swapped gives its ad to as). Fingers of unequal width are refused. Resistor segments are not merged in
series, since each segment's heads are part of its value and its inner nodes carry wiring capacitance. Every
capacitor and C element is kept.

The merge must use m and not ng. sg13g2_moslv_parm.lib sets the outer fringe capacitance per um of finger
width to cfrw = 2e-16/ng (nmos) and 1e-16/ng (pmos), so a device of ng fingers carries 1/ng of the fringe
that the same fingers carry apart. The first version of the merger wrote ng with the summed width, and
ota1_stb at tt read 68.66 and 64.85 deg (codes 0 and 31) against Magic's 66.60 and 62.88. For the input pair
alone the merge had dropped about 14 fF from s1p to x1p and as much from s1p to tail. The schematic's devices have
ng, so the schematic carries the smaller fringe as well.

With as given, the kit's subcircuit passes as, ad, ps and pd to PSP103 unchanged, and PSP103 scales every
charge and current by m, so an instance with m = n is n fingers. The junction perimeters along STI (ps or pd
less the finger width, clipped at zero) add up to the same total as Magic's fingers for every device except
the dummies on tail. In sg13g2_moslv_mod_mismatch.lib the threshold and mobility offsets have a sigma of
A/sqrt(m l w), so one instance of m fingers draws the same sigma as its fingers drawn apart and averaged. The
width and length offsets (4 nm and 2 nm) are drawn once an instance and move all fingers together, as in the
schematic. The largest difference is on the 0.13 um bank switches, whose length offset is 1.5 % of L.

## Results

ota1_stb and noise1 at tt, nominal sample, extracted, 2026-12-20: `signoff sim CONFIG ota1_stb noise1 --corner
tt --samples 0` on two copies of sdm.toml, one with the [[cell]] key without `extracted` (Magic's netlist) and
one with the key above. The CI run of commit 90eb3c5 (sdm_int1.toml) gave the same ota1_stb figures for
Magic's netlist.

| figure | Magic's netlist | merged (m) | merged (ng), first version |
|---|---|---|---|
| pm_deg, code 0 | 66.600 | 66.600 | 68.662 |
| pm_deg, code 31 | 62.875 | 62.875 | 64.852 |
| ugf_mhz, code 0 / 31 | 21.121 / 22.048 | 21.120 / 22.046 | 22.007 / 22.980 |
| cm_pm_deg, code 0 / 31 | 68.731 / 54.200 | 68.731 / 54.200 | 68.429 / 54.121 |
| dc_gain_db, code 0 | 66.126 | 66.126 | 66.126 |
| idd_ua, code 0 / 31 | 59.675 / 60.082 | 59.674 / 59.677 | 59.674 / 59.677 |
| noise1 vn_uvrms (70 C) | 21.208 | 21.208 | 21.207 |

Both runs on Magic's netlist read 60.082 uA at code 31 and the merged one 59.677 uA, while every other figure
agrees. At code 31 the operating point falls back through gmin and source stepping to a transient one
(sdm_int1-layout.md), and the two netlists may land on slightly different points. This was not traced.

Loop and cal at tt, nominal sample, 2026-12-20, with sdm_int1 merged as ng (the first version, which has the
same instances as the m version, so the same cost) and the decks as they are. The two loop runs are `signoff
sim CONFIG loop --corner tt --samples 0 --at vin_fs=0` on copies of sdm.toml with and without the key, side by
side on the shared machine (load average 8 to 10 on 8 cores). The KLU run is the extracted run's deck with
`.options klu` added, run by hand in ngspice beside other runs.

| run | code | tready, us | bits_mean | power, uW | cpu_s | timepoints |
|---|---|---|---|---|---|---|
| loop, vin_fs = 0, schematic | 16 | 24.32 | 0 | 155.79 | 1,738.7 | 74,755 |
| loop, vin_fs = 0, merged (ng) | | | | | stopped at 3,515 | |
| loop, vin_fs = 0, merged (ng), KLU (deck copy run by hand) | 16 | 24.32 | 0 | 155.74 | 2,360.2 | 72,037 |
| cal, merged (ng) | 16 | 24.32 | | | 3,345.2 | 19,255 |

The cal run read rc_err_pct = 0.948 (int1 0.948 %, with C1 = 12.609 pF and R1 = 100.08 kOhm, int2 -0.454 %).
The CI run of commit 90eb3c5 read -0.65 % for int1 on the schematic at tt with code 16, with 813 to 849 s of
CPU a cal run. C1 reads about 0.9 % more on the extracted cell, from the wiring between the summing nodes and
the outputs (sdm_int1-layout.md).

The KLU run kept the schematic's behaviour (code, ready time, bit-stream mean, power within 0.04 %) and its
factor time (175 s against 173 s), but its load time was 1,943 s against 1,438 s with 4 % fewer Newton
iterations. It ran under a heavier load than the schematic run (load average 9 to 10), and load times of one
netlist varied by 20 % between the 6 us runs, so the 36 % more CPU than the schematic deck is not a clean
comparison. It is still well over the 10 % that a loop run may grow by. A side-by-side pair with KLU on both
decks was not run.
