# OTA1 and OTA2: common-mode loop margin

**Seen.** ota1_stb (tt, schematic): the common-mode loop's phase margin was 8 to 18 degrees; at code 0 its
phase fell by about 225 degrees near 1 to 2 MHz while the loop gain was still above one.

**Cause.** Two: the CMFB pair's 92 fF gate seen through the 0.5 MOhm sense resistors made a pole near
3 MHz; and at code 0 the off bank units (6.25 pF a side), parked at vcm through about 100 kOhm switches, fed
the output common mode into vcm, the CMFB reference.

**Fix.** An 80 fF lead capacitor (160 fF since, for the drawn cell: ota1-cm-lead-capacitor.md) across each sense
resistor and a CMFB pair half as wide; weak parking switches (W/L = 0.15/10, 0.5 to 0.8 MOhm). ota1_stb then read
cm_pm_deg 71.2/63.3 (codes 0/31, tt), 65.1/55.6 at ff_1v32_70c.

## Split first-stage loads

The first-stage loads (4/4 um, 16 um2 each, all on vcmc) set OTA1's 1/f (13.6 uV in noise1 at tt, 70 C). Larger
loads on vcmc would have lowered the vcmc pole under the CM crossover. Each load is now two devices:

- a fixed load (12/12 um, 3 uA, 60 %) on its own gate line lb, a diode at the same density fed by half the bias
  master, with 2 pF of MIM. Its noise is common to both sides.
- a small load on vcmc (1.6/4 um, 2 uA, 40 %) that covers the tail-to-load mismatch. vcmc carries 21 um2.

The first try put 80 % on lb at L = 24 um. The PMOS tail (L = 1 um, Vsd 0.26 V) gives less than 4 x the
master while the lb feed (Vsd 0.6 V) gives more than half, so the fixed loads took the whole tail, vcmc fell to
0.305 V and the output common mode sat 70 mV high. At L = 24 um the fixed loads also left triode at ff_1v32_70c
(x1 = 0.24 V), and pm_deg fell to 51.8 at code 31. 60 % at L = 12 um holds both.

With the split loads the old Cc of 0.7 pF left pm_deg at 54.7 (ff_1v32_70c, code 31). Cc went to 0.83 pF with the
same 12.9 kOhm nulling resistor (it is 0.91 pF since, ota1-margin-fast-cold.md). ota1_stb with those cells
(ideal 2.5 uA bias, schematic):

| corner | pm_deg code 0 / 31 | cm_pm_deg code 0 / 31 | ugf_mhz code 0 / 31 |
|---|---|---|---|
| tt | 70.2 / 65.9 | 75.2 / 63.8 | 23.5 / 24.1 |
| ss_1v08_0c | 66.3 / 62.7 | 68.3 / 61.8 | 30.7 / 31.4 |
| ff_1v32_70c | 67.2 / 62.5 | 72.3 / 60.2 | 18.7 / 19.2 |

The CM crossover fell from 3.8 to 1.4 MHz (tt), because the controlled device carries 2 uA where it carried 5.
The unity-gain frequency fell by 4 to 10 %, below the plan's 25 MHz at tt and ff_1v32_70c as before.

The vcmc loads (3.0 uV each in noise1 at tt) were tried at L = 8 um with MC3 and MC4 to match (83 um2 on vcmc):
noise1 read 21.97 uV at ss_1v08_0c (OTA1 7.74), but cm_pm_deg fell to 52.6 / 50.6 / 47.6 at code 31 (tt / ss /
ff). That is the vcmc pole that the split was meant to keep, so the 4 um devices stay.
