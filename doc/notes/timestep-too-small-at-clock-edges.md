# Whole-chip transients stopped with "timestep too small" at a clock edge

**Seen.** The loop, cal and startup decks (whole modulator, schematic, tt) stopped at a rising clock edge
after 5 to 115 clocks with `Timestep too small ... timestep = 1.25e-20`, blaming a different node each time
(vip, vref, clk, ap). The same deck failed at the same edge on every run; any change of the saved vectors or
of the options moved it to another edge. reltol 1e-4 instead of 1e-3, method trap, rshunt = 1e12, a smoother
clock (2 ns edges, or a sine), hysteresis on the logic's input bridges, itl4 = 100, gmin = 1e-10, minbreak and
KLU all left it failing. With the logic replaced by fixed sources it still failed; with the comparator's clock
held low it ran through. The failure came as the clock buffer's first inverter switched.

**Cause.** Pivoting in ngspice's sparse solver: at that instant a pivot below the default pivtol (1e-13) and
relative threshold (pivrel 1e-3) made the Newton iterations fail at every step size. The matrix joins nodes of
very different impedance: 12 MOhm resonator arms, 400 kOhm resistors, 100 Ohm and 50 Ohm bench sources and
the StrongARM's regenerating nodes.

**Fix.** `.options pivrel=1e-2 pivtol=1e-15` in the transient decks of the whole chip (loop, cal, startup).
The cal deck that failed at 12.2 us then ran through its 30 us (tt, schematic), and so did the loop deck
through its 148.4 us. No circuit was changed for it.
