# Replica integrator (sdm_rep)

The replica is a copy of the first integrator's time constant, on which the start-up search decides. Its
resistors are Rr = 400 kOhm a side (four Rin units) and its bank is the C1 bank scaled by 1/4 (Cnom = 3.125 pF
a side), so Rr*Cr = T1 = 1.25 us at code 16. The same code bus drives it and both main banks.

## One search step

Each pin drives a local inverter, and the logic runs one step in five clocks.

- **Reset (rst = 1, one clock).** Rr is parked. S1 cuts the OTA gates from the summing nodes and S3 feeds each
  gate from a divider (beta 0.4) on the opposite output, so the outputs sit at vcm and the gates near 0.25 V.
  S2 drives the summing plates from an rppd ladder on vref: sp to vref/2 - vth/2 and sn to vref/2 + vth/2.
  When rst falls, S2 and S3 open before S1 closes. The OTA then pulls both summing nodes to vref/2, and by
  charge conservation the outputs move to vop - von = -vth.
- **Window (int = 1, three clocks, Tw).** Rr runs from vref to sp and from vss to sn, so vcal = vref lies
  across 2 Rr with its common mode at vref/2, the summing nodes' own level. The PMOS pair keeps its headroom at
  ss_1v08_0c and the Rr pair carries no common-mode current. Both edges of int pass the same chain of four
  slow inverters (about 0.27 clock), so the window stays Tw while the OTA settles the preload step before Rr
  connects. Outside the window the near ends of Rr are parked at vref/2, so the resistor bodies keep their
  charge.
- **Hold (one clock).** cmpclk rises in the middle of the clock, the StrongARM decides and a NOR SR latch keeps
  cmp_cal until the next decision.

The held output is vop - von = vcal*Tw/(Rr*Cr) - vth, and cmp_cal = 1 (RC still short, keep the bit) when it
is above zero. Since vth = vref*Rb/(2 Ra + Rb) is a ratio of rppd, vref cancels from the decision.

## Threshold

The nominal threshold is vcal*Tw/T1*(1 - 1/124) = 465.0 mV, half an LSB low so that the search rounds. The
ladder gives 456.7 mV (ratio 0.9134). The 8 mV less absorbs two effects at tt: the charge that the summing
nodes' parasitics (about 35 fF a side with the schematic's wiring estimate) take when they move by vth/2 as
rst falls (about 5 mV), and the OTA's finite gain and bandwidth (about 3 mV). The first depends on the drawn
summing-node wiring, so the ladder must be checked again once the replica is drawn.

The OTA's input offset is not stored, because the summing plates are driven in reset. It moves the held
output by about 3 Vos (2 Vos from the preload, 0.94 Vos from the window), so the pair and its loads are sized
for offset. The comparator's own trip point, offset and kick-back together, is measured by `make rep_sweep`.

With en = 0 the bias is cut by a series switch, the mirrors are off, the ladder and Rr paths are open and the
comparator's tail is off. Every node still has a DC path: the ladder floats up to vref, S5 parks the near ends
of Rr at lvm (so both chains sit at vref), the summing nodes (and through S1 the OTA gates) and the OTA outputs
are parked at vss, as is the comparator's tail node, and its latch is cleared to cmp_cal = 0.
