* sdm_ref: reference current, DAC gate lines, OTA bias sinks, vcm and bias_ok.
* V-to-I: a two-stage amplifier (NMOS pair, tail from an rppd bias, not self-biased) drives the gates (pg) of a
* degenerated PMOS mirror directly; the first PMOS (MP0) feeds Rref and the loop holds that node (x) at vref:
* Iref = vref/Rref = 0.5 V / 50.5 kOhm = 9.9 uA. Every PMOS of the mirror has 0.25 V of rppd degeneration.
* Branches of the mirror feed replica diodes of the DAC devices (same geometry and degeneration as in sdm_dac):
* nr1 -> nb1, nr2 -> nb2, pr1 -> pb1, pr2 -> pb2, each through a MOS pseudo-resistor with a MIM to its rail,
* bypassed by a switch while filt = 0. The pseudo-resistors are kept moderate (40..60 kOhm on pb, 0.3..0.6 MOhm
* on nb) because the kit's lv gate leakage on the >= 1500 um2 DAC gates is 0.1..7 nA a line: a 5 Hz corner would
* need ~6 GOhm with 5 pF and would move the DAC currents by volts' worth of gate drive. See dacfilt. ncas/pcas: wide-swing cascode gate biases for sdm_dac (added ports).
* ib1/ib2/ibr: degenerated NMOS sinks of 2.475 uA from the nr1 line. vcm = vdd/2 from an rppd string with MIM
* decoupling; a tap at 20/42 vdd checks the supply. bias_ok = en & (Iref > 80 %) & (vdd > ~1.05 V).
.subckt sdm_ref vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd vss
* ---------------- control inverters (each digital pin drives a local inverter) ----------------
XMI1P enb en vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMI1N enb en vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMI2P enl enb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMI2N enl enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* filter control: byn = 1 (to the NMOS bypass switches) while filt = 0 or en = 0
XMI3P fb filt vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMI3N fb filt vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* byn = fb | enb  (NOR + inverter)
XMN1P nor1 fb norm vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMN2P norm enb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMN1N nor1 fb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMN2N nor1 enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMI4P byn nor1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMI4N byn nor1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* ---------------- amplifier bias: rppd from vdd (not self-biased) ----------------
* PMOS switch: on while en = 1
XMBS bsw enb vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
* 850 kOhm: ~1 uA at 1.2 V ((vdd - Vgs)/R), 0.8..1.3 uA over supply and corners
XRB bsw nbias vss rppd w=0.5e-6 l=103.86e-6 b=15
* bias diode, W/L = 1 at L = 4 u (weak inversion, Vgs ~0.3 V)
XMB0 nbias nbias vss vss sg13_lv_nmos w=4e-6 l=4e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
* pulls the bias line low while en = 0
XMBO nbias enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* ---------------- V-to-I amplifier: two stages, Miller-compensated ----------------
* Two stages because the lv NMOS has an intrinsic gain of only ~30-50 in weak inversion (halo DITS), so a one-stage
* NMOS-pair amplifier gave 38 dB of loop gain; two stages give > 70 dB. No room for cascodes at ss_1v08_0c
* (pg sits at ~0.33 V there).
* stage-1 tail 0.6 uA (W ratio 2.4/4 to the bias diode)
XMAT at nbias vss vss sg13_lv_nmos w=2.4e-6 l=4e-6 ng=1 as=0.72e-12 ad=0.72e-12 ps=5.7e-6 pd=5.7e-6
* input pair: 200 um2 each (low 1/f), W/L = 0.5 so Vgs ~0.3 V keeps the tail node near 0.2 V; its gate cap (1.4 pF
* on x) sets the x pole with Rref near 2 MHz
XMA1 o1 x at vss sg13_lv_nmos w=10e-6 l=20e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
XMA2 da vref at vss sg13_lv_nmos w=10e-6 l=20e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
* PMOS mirror load (diode on the vref side), 100 um2 each, L = 10 u for a good PMOS ro
XMA3 da da vdd vdd sg13_lv_pmos w=10e-6 l=10e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
XMA4 o1 da vdd vdd sg13_lv_pmos w=10e-6 l=10e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
* stage 2: PMOS common source at 1 uA, 10/3 x the density-matched size of MA3 (no systematic offset)
XMA5 pg o1 vdd vdd sg13_lv_pmos w=33e-6 l=10e-6 ng=3 as=5e-12 ad=5e-12 ps=40e-6 pd=40e-6
* stage-2 load: 1 uA sink, 1:1 with the bias diode
XMA6 pg nbias vss vss sg13_lv_nmos w=4e-6 l=4e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
* Miller capacitor 4 pF (UGF ~ gm1*1.75/(2 pi Cm) ~ 0.4 MHz; small enough that pg slews 0.8 V in ~5 us at start-up) with a nulling rppd of 80 kOhm (> 1/gm5 = 36 kOhm:
* the zero goes to the left half plane)
XCM o1 cz cap_cmim w=63.2e-6 l=63.2e-6
XRZ cz pg vss rppd w=0.5e-6 l=38.81e-6 b=3
* o1 to vdd while en = 0 (stage 2 off)
XMO1 o1 enl vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* pg to vdd while en = 0 (all PMOS branches off)
XMPO pg enl vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* ---------------- PMOS mirror: L = 2 u family, 9.9 uA per 64 u of width, 0.25 V degeneration ----------------
* MP0 feeds Rref: 25.25 kOhm = 0.25 V / 9.9 uA
XR0 vdd sp0 vss rppd w=1e-6 l=48.41e-6 b=1
XMP0 x pg sp0 vdd sg13_lv_pmos w=128e-6 l=4e-6 ng=16 as=19e-12 ad=19e-12 ps=146e-6 pd=146e-6
* Rref = 50.5 kOhm = (Rin + Rs)/2
XRREF x vss vss rppd w=1e-6 l=97.46e-6 b=1
* MP1: 1.2375 uA (Iref/8) to the nr1 replica; 202 kOhm
XR1 vdd sp1 vss rppd w=1e-6 l=98.83e-6 b=3
XMP1 nr1 pg sp1 vdd sg13_lv_pmos w=32e-6 l=4e-6 ng=4 as=4.8e-12 ad=4.8e-12 ps=37e-6 pd=37e-6
* MP2: 0.586 uA (= 2*I2, Iref*3.79/64) to the nr2 replica; 426.6 kOhm
XR2 vdd sp2 vss rppd w=0.5e-6 l=104.15e-6 b=7
XMP2 nr2 pg sp2 vdd sg13_lv_pmos w=7.58e-6 l=4e-6 ng=1 as=1.14e-12 ad=1.14e-12 ps=8.2e-6 pd=8.2e-6
* MP3: 0.619 uA (Iref/16) to the ncas diode; 404 kOhm
XR3 vdd sp3 vss rppd w=0.5e-6 l=98.74e-6 b=7
XMP3 ncas pg sp3 vdd sg13_lv_pmos w=8e-6 l=4e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
* MP4: 0.619 uA (Iref/16) into Rmon = 20 Rref: mon = 1.25 vref at full Iref, = vref at 80 %; 404 kOhm
XR4 vdd sp4 vss rppd w=0.5e-6 l=98.74e-6 b=7
XMP4 mon pg sp4 vdd sg13_lv_pmos w=8e-6 l=4e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
XRMON mon vss vss rppd w=0.5e-6 l=98.68e-6 b=19
* ---------------- NMOS replicas of the DAC tails (0.2 V degeneration, as in sdm_dac) ----------------
* nr1: quarter of the DAC1 tail (W = 20 u, L = 20 u) at 1.2375 uA; 161.6 kOhm
XRN1 snr1 vss vss rppd w=1e-6 l=77.52e-6 b=3
XMNR1 nr1 nr1 snr1 vss sg13_lv_nmos w=40e-6 l=20e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
* nr2: full copy of the DAC2 tail (W = 28.4 u, L = 60 u) at 0.586 uA; 341 kOhm
XRN2 snr2 vss vss rppd w=0.5e-6 l=83.24e-6 b=7
XMNR2 nr2 nr2 snr2 vss sg13_lv_nmos w=5e-6 l=10.55e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
* nr lines pulled low while en = 0
XMNO1 nr1 enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMNO2 nr2 enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* ---------------- OTA bias sinks: 2.475 uA each (2x the nr1 replica: W = 40 u, 80.8 kOhm) ----------------
XRI1 si1 vss vss rppd w=1e-6 l=77.52e-6 b=3
XMI1 ib1 nr1 si1 vss sg13_lv_nmos w=40e-6 l=20e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
XRI2 si2 vss vss rppd w=1e-6 l=77.52e-6 b=3
XMI2 ib2 nr1 si2 vss sg13_lv_nmos w=40e-6 l=20e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
XRI3 si3 vss vss rppd w=1e-6 l=77.52e-6 b=3
XMI3 ibr nr1 si3 vss sg13_lv_nmos w=40e-6 l=20e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
* ---------------- PMOS replicas of the DAC PMOS sources (0.25 V degeneration) ----------------
* pr1 sink: half the nr1 replica (W = 10 u) at 0.619 uA; 323 kOhm
XRS1 ss1 vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XMS1 pr1 nr1 ss1 vss sg13_lv_nmos w=10e-6 l=20e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
* pr1: quarter of a DAC1 PMOS (W = 20 u, L = 20 u) at 0.619 uA; 404 kOhm
XRP1 vdd spr1 vss rppd w=0.5e-6 l=98.74e-6 b=7
XMPR1 pr1 pr1 spr1 vdd sg13_lv_pmos w=10e-6 l=10e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
* pr2 sink: half the nr2 replica (W = 14.2 u, L = 60 u) at 0.293 uA; 682 kOhm
XRS2 ss2 vss vss rppd w=0.5e-6 l=83.20e-6 b=15
XMS2 pr2 nr2 ss2 vss sg13_lv_nmos w=2.5e-6 l=10.55e-6 ng=1 as=0.75e-12 ad=0.75e-12 ps=5.6e-6 pd=5.6e-6
* pr2: full copy of a DAC2 PMOS (W = 28.4 u, L = 60 u) at 0.293 uA; 853 kOhm
XRP2 vdd spr2 vss rppd w=0.5e-6 l=104.23e-6 b=15
XMPR2 pr2 pr2 spr2 vdd sg13_lv_pmos w=5e-6 l=10.55e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
* ---------------- cascode biases for sdm_dac ----------------
* ncas = 0.33 V (0.619 uA * 532 kOhm) + Vgs of a diode at the DAC cascodes' 0.25 uA/um: the DAC main devices get
* Vds = 0.33 - 0.2 = 0.13 V
XRC1 sc1 vss vss rppd w=0.5e-6 l=130.22e-6 b=7
XMNC ncas ncas sc1 vss sg13_lv_nmos w=2.5e-6 l=1e-6 ng=1 as=0.75e-12 ad=0.75e-12 ps=5.6e-6 pd=5.6e-6
* pcas = vdd - 0.38 V (0.619 uA * 613 kOhm) - Vsg of a diode at the DAC PMOS cascodes' 0.062 uA/um
XMS3 pcas nr1 ss3 vss sg13_lv_nmos w=10e-6 l=20e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
XRS3 ss3 vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRC2 vdd sc2 vss rppd w=0.5e-6 l=150.15e-6 b=7
XMPC pcas pcas sc2 vdd sg13_lv_pmos w=10e-6 l=1e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
* ---------------- gate-line filters: MOS pseudo-resistor + MIM, bypassed while filt = 0 ----------------
* nb lines: MIM to vss (the NMOS sources' rail); pb lines: MIM to vdd. 5.05 pF each (58 u x 58 u).
* Pseudo-resistors: NMOS with gate at vdd (strong inversion, bounded value over corners, small gate area so their
* own tunnelling stays < 1 nA). nb: W/L = 0.15/10 (0.3..0.6 MOhm); pb: W/L = 0.6/5 (40..60 kOhm) since the PMOS DAC
* gates leak up to 7 nA (ff_1v32_70c). Worst DAC current shift filt 1 vs 0: 0.09 % (dacfilt, ff).
* Bypass: NMOS, on while filt = 0 (all four lines sit at 0.29..0.64 V, so an NMOS with gate at vdd conducts at ss);
* the pb lines add a PMOS (gate nor1 = !byn) so that they follow their replica near vdd during the supply ramp
* (with NMOS switches only, pb floated and the pseudo-resistor's gate leakage pumped it above vdd).
XPR1 nr1 vdd nb1 vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=1 as=0.05e-12 ad=0.05e-12 ps=0.8e-6 pd=0.8e-6
XCF1 nb1 vss cap_cmim w=58e-6 l=58e-6
XBY1 nb1 byn nr1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XPR2 nr2 vdd nb2 vss sg13_lv_nmos w=0.15e-6 l=10e-6 ng=1 as=0.05e-12 ad=0.05e-12 ps=0.8e-6 pd=0.8e-6
XCF2 nb2 vss cap_cmim w=26e-6 l=26e-6
XBY2 nb2 byn nr2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XPR3 pr1 vdd pb1 vss sg13_lv_nmos w=0.6e-6 l=5e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XCF3 vdd pb1 cap_cmim w=36.5e-6 l=36.5e-6
XBY3 pb1 byn pr1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XBY3P pb1 nor1 pr1 vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XPR4 pr2 vdd pb2 vss sg13_lv_nmos w=0.6e-6 l=5e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XCF4 vdd pb2 cap_cmim w=18.3e-6 l=18.3e-6
XBY4 pb2 byn pr2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XBY4P pb2 nor1 pr2 vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* ---------------- start-up booster of the pb1 line (on only while filt = 0) ----------------
XRP1B1 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B2 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B3 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B4 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B5 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B6 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B7 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XMPR1B pr1bd pr1g spr1b vdd sg13_lv_pmos w=70e-6 l=10e-6 ng=7 as=10.5e-12 ad=10.5e-12 ps=80e-6 pd=80e-6
XSP1B pr1bd byn pr1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XRS1B1 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B2 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B3 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B4 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B5 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B6 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B7 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XMS1B pr1sd nr1g ss1b vss sg13_lv_nmos w=70e-6 l=20e-6 ng=7 as=10.5e-12 ad=10.5e-12 ps=80e-6 pd=80e-6
XSS1B pr1sd byn pr1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XSG1N pr1g byn pr1 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XSG1P pr1g nor1 pr1 vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XPU1 pr1g byn vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XSG2N nr1g byn nr1 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XSG2P nr1g nor1 nr1 vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XPD2 nr1g nor1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* ---------------- vcm = vdd/2: 42 units of 28.57 kOhm (1.2 MOhm, 1 uA), tap vtap at 20/42 vdd ----------------
XMVS vt enb vdd vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
XRV1 vt vcm vss rppd w=0.5e-6 l=73.11e-6 b=15
XRV2 vcm vtap vss rppd w=0.5e-6 l=27.75e-6 b=1
XRV3 vtap vss vss rppd w=0.5e-6 l=69.59e-6 b=15
* decoupling: 2 pF to each rail so vcm follows vdd/2 at high frequency too
XCV1 vcm vss cap_cmim w=36.5e-6 l=36.5e-6
XCV2 vdd vcm cap_cmim w=36.5e-6 l=36.5e-6
* ---------------- bias_ok: two two-stage comparators (5-transistor OTA + PMOS common source) ----------------
* The second stage is a PMOS of twice the OTA load's size against a sink equal to the tail, so it trips where the
* OTA is balanced (no systematic offset; the first cut with an inverter after the OTA tripped 70 mV early at ff).
* Tails and sinks 0.125 uA each (W ratio 0.5/4 to the bias diode).
* A: mon > vref (Iref above 80 %); ka2 = 0 when true
XKAT kat nbias vss vss sg13_lv_nmos w=0.5e-6 l=4e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XKA1 kad mon kat vss sg13_lv_nmos w=4e-6 l=2e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
XKA2 kao vref kat vss sg13_lv_nmos w=4e-6 l=2e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
XKA3 kad kad vdd vdd sg13_lv_pmos w=1e-6 l=2e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKA4 kao kad vdd vdd sg13_lv_pmos w=1e-6 l=2e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKA5 ka2 kao vdd vdd sg13_lv_pmos w=2e-6 l=2e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XKA6 ka2 nbias vss vss sg13_lv_nmos w=0.5e-6 l=4e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* B: vtap > vref (vdd above 42/20 * vref = 1.05 V); kb2 = 0 when true
XKBT kbt nbias vss vss sg13_lv_nmos w=0.5e-6 l=4e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XKB1 kbd vtap kbt vss sg13_lv_nmos w=4e-6 l=2e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
XKB2 kbo vref kbt vss sg13_lv_nmos w=4e-6 l=2e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
XKB3 kbd kbd vdd vdd sg13_lv_pmos w=1e-6 l=2e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKB4 kbo kbd vdd vdd sg13_lv_pmos w=1e-6 l=2e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKB5 kb2 kbo vdd vdd sg13_lv_pmos w=2e-6 l=2e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XKB6 kb2 nbias vss vss sg13_lv_nmos w=0.5e-6 l=4e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* second-stage outputs high while en = 0 (bias line down): NOR below then gives 0
XKAO ka2 enl vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XKBO kb2 enl vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* ok = NOR(ka2, kb2, enb): 1 when both conditions hold and en = 1
XKN1P kn1 ka2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKN2P kn2 kb2 kn1 vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKN3P okn enb kn2 vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKN1N okn ka2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XKN2N okn kb2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XKN3N okn enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* output: two inverters (bias_ok driven through an inverter, full 0/vdd swing)
XKO1P okb okn vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKO1N okb okn vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XKO2P bias_ok okb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKO2N bias_ok okb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
.ends sdm_ref
