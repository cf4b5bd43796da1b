# Reference, comparator and DAC first cuts

**Seen** (block benches, schematic):
1. A one-stage V-to-I amplifier gave 38 dB of loop gain and 35 degrees of margin (ref_stb).
2. The comparator decided +1 mV wrongly after a -10 mV decision (eld).
3. bias_ok tripped at 0.93 V of supply at ff_1v32_70c.
4. The DAC PMOS gate lines floated above vdd during a supply ramp.
5. The DAC gate-line filter can't be both below 5 Hz and immune to leakage: the kit's gate leakage on the
   >= 1500 um2 DAC gates is 0.1 to 7 nA a line, and a 5 Hz corner with 5 pF needs about 6.4 GOhm.

**Cause.** 1: the lv NMOS's intrinsic gain of 20 to 50 in weak inversion; 2: the NAND latch inputs' state-
dependent Miller capacitance loaded the StrongARM outputs unequally; 3: the threshold of the inverter after
the five-transistor comparator; 4: NMOS-only bypass switches and the pseudo-resistor's gate leakage;
5: leakage times resistance.

**Fix.** 1: two stages with a 4 pF Miller capacitor and an 80 kOhm nulling resistor (about 70 dB, 58 to 67
degrees); 2: two inverters on each side before the latch; 3: a matched PMOS common-source second stage (trip
at 1.052 V at every corner); 4: a PMOS beside each pb bypass switch; 5: the resistance is bounded by leakage
(dacfilt's shift_pct <= 0.1 %), which leaves the filter corners at tens to hundreds of kHz: the reference's
noise is then not filtered, and noise1 misses its row (see the pending list).
