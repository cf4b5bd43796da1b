# Replica: reset lock-up, CM ringing, window skew and offset

**Seen.** rep_trip and rep_stb (tt, schematic) on the first cuts of sdm_rep:
1. A unity-gain reset with the OTA's gates on its outputs could lock up at power-up (every node at vdd) and
   left the gates at vcm with no headroom for the tail.
2. The common-mode loop had 3 degrees of margin and rang at about 6 MHz.
3. Slow delay-chain edges drove the window switches unequally: about 2 mV on the held output.
4. The OTA's offset moved the held output by 4.8 mV sigma (5 mismatch samples).

**Cause.** 1: no defined state in reset; 2: the pole of the 1 MOhm sense resistors at the CMFB gates;
3: edges slower than the switches' thresholds allow; 4: the summing plates are driven in reset, so the OTA's
offset is not stored and reaches the held output about three times over.

**Fix.** 1: a start-up kick current and a 0.4 divider that hold the gates near 0.25 V in reset; 2: 0.2 pF
MIM across each sense resistor and a smaller CMFB pair (53 to 60 degrees); 3: two fast squaring inverters;
4: a 60/0.5 um pair and 6/2 um loads: 2.15 mV sigma. The offset is still not cancelled (about 0.5 % of RC a
sigma); see the pending list for rc_trim_mismatch.
