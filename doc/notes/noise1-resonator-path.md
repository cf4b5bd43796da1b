# noise1: the resonator path carried the second integrator's open-loop noise

**Seen.** The first noise1 run (tt, 70 C, schematic) read 112 uVrms, with 89 uV from OTA2's input pair.

**Cause.** A bench fault: Rg's far ends were tied to int2's outputs. Without the modulator's loop, int2 runs
at its open-loop noise gain (C2 alone in feedback, about 128 at 1 kHz), and Rg/Rin = 122 brings its output
noise back to the input at about 1:1. In the modulator the loop holds v2 at the quantizer, and int2's noise
reaches the input divided by int1's gain.

**Fix.** In noise1, Rg's far ends sit at vcm; int2 stays as int1's load (R2 and its virtual ground).
The same run then read 43.9 uVrms, dominated by the reference (40 uV): see reference-noise.md.
