# C1 bank: the MSB switch was too slow at ss_1v08_0c

**Seen.** With the bit-4 transmission gate at 40/80 um, Ron x 16Cu came to 4.0 ns at ss_1v08_0c with the
cap corner at +10 %, against the plan's Ts/100 = 3.9 ns.

**Cause.** Ron of a transmission gate at 1.08 V with the summing node at 0.54 V, where both devices have the
least overdrive.

**Fix.** 48/96 um: Ron = 939 Ohm at ss, 3.33 ns.
