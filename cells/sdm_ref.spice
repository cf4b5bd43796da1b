* sdm_ref: reference current, DAC gate lines, OTA biases, vcm and bias_ok
.subckt sdm_ref vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd vss
* CONTROL INVERTERS
XMI1P enb en vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMI1N enb en vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMI2P enl enb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMI2N enl enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* filter control: byn = 1 (to the NMOS bypass switches and the booster) while filt = 0 or en = 0
XMI3P fb filt vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMI3N fb filt vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* byn = fb | enb  (NOR + inverter)
XMN1P nor1 fb norm vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMN2P norm enb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMN1N nor1 fb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMN2N nor1 enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMI4P byn nor1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMI4N byn nor1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* AMPLIFIER BIAS
* PMOS switch: on while en = 1
XMBS bsw enb vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
* 1.7 MOhm: 0.57 uA at tt ((vdd - Vgs)/R), 0.43..0.74 uA over supply and corners; half the former 1 uA, so that
* the current goes to the nb1 replica instead
XRB bsw nbias vss rppd w=0.5e-6 l=103.86e-6 b=31
* bias diode, W/L = 1 at L = 4 u (weak inversion, Vgs ~0.23 V)
XMB0 nbias nbias vss vss sg13_lv_nmos w=4e-6 l=4e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
* pulls the bias line low while en = 0
XMBO nbias enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* V-TO-I AMPLIFIER
* Two stages because the lv NMOS has an intrinsic gain of only ~30-50 in weak inversion (halo DITS), so a one-stage
* NMOS-pair amplifier gave 38 dB of loop gain; two stages give 57-60 dB. No room for cascodes at ss_1v08_0c.
* Its input noise reaches the modulator input 1:1 (7.2 uV of noise1 at tt 70 C, 15 uV with the former 200 um2
* pair at 1.3 uA and W/L = 1 loads).
* stage-1 tail 2.6 uA at tt: the pair's gm sets the thermal floor
XMAT at nbias vss vss sg13_lv_nmos w=14.2e-6 l=4e-6 ng=2 as=2.1e-12 ad=2.1e-12 ps=14.8e-6 pd=14.8e-6
* input pair: 320 um2 each for 1/f, W/L = 5 (weak inversion, high gm/Id); L = 8 u rather than 20 u because the
* induced gate noise grows with L
XMA1 o1 x at vss sg13_lv_nmos w=40e-6 l=8e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
XMA2 da vref at vss sg13_lv_nmos w=40e-6 l=8e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
* PMOS mirror load (diode on the vref side), W/L = 0.8 in strong inversion: a quarter of the pair's gm, so their
* thermal and 1/f noise referred to the input stay below the pair's; Vsg 0.57 V leaves the pair 0.25 V at ss
XMA3 da da vdd vdd sg13_lv_pmos w=12e-6 l=15e-6 ng=1 as=3.6e-12 ad=3.6e-12 ps=24.6e-6 pd=24.6e-6
XMA4 o1 da vdd vdd sg13_lv_pmos w=12e-6 l=15e-6 ng=1 as=3.6e-12 ad=3.6e-12 ps=24.6e-6 pd=24.6e-6
* stage 2: PMOS common source at 2.6 uA, 2 x MA3 at its density (no systematic offset)
XMA5 pg o1 vdd vdd sg13_lv_pmos w=24e-6 l=15e-6 ng=2 as=3.6e-12 ad=3.6e-12 ps=27e-6 pd=27e-6
* stage-2 load: 2.6 uA sink, a copy of the tail
XMA6 pg nbias vss vss sg13_lv_nmos w=14.2e-6 l=4e-6 ng=2 as=2.1e-12 ad=2.1e-12 ps=14.8e-6 pd=14.8e-6
* Miller capacitor 21.6 pF with a 56 kOhm nulling rppd (tt, 27 C): ref_stb 57.7-80.2 deg over the locked and
* crossed corners. The margin is steep in Rz: above the zero the first stage's gain flattens near gm1*Rz, and a
* larger Rz moves the crossover out towards pg's pole. 63 kOhm gave 45.4 deg at ff_1v32_0c (the high supply raises
* XRB's bias current), 77 kOhm 13.7 deg there; 51 kOhm gave 51.5 deg at ss_1v08_0c_rc_bcs. 56 kOhm sits between
* the two ends (doc/notes/reference-margin-high-supply-cold.md).
XCM o1 cz cap_cmim w=120e-6 l=120e-6
XRZ cz pg vss rppd w=0.5e-6 l=55e-6 b=1
* o1 to vdd while en = 0 (stage 2 off)
XMO1 o1 enl vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* pg to vdd while en = 0 (all PMOS branches off)
XMPO pg enl vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* Start-up kick while Iref < 80 % (ka2 high) and en = 1. o1 is held at vdd so that MA5 stays off and the Miller
* capacitor does not tie pg to the 2.6 uA first stage, and pg is pulled down by a 12-40 uA sink. Comparator A ends
* it; the amplifier slews the last 20 %.
XKK1P kkb ka2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKK2P kkb enl vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKK1N kkb ka2 kkn vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XKK2N kkn enl vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XKK3P kk kkb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKK3N kk kkb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XKKO o1 kkb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* W/L = 0.5/2: 12 uA at ss_1v08_0c, about 40 uA at ff_1v32_70c with pg near vdd
XKKPG pg kk vss vss sg13_lv_nmos w=0.5e-6 l=2e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* PMOS MIRROR
* L = 4 u family, 9.9 uA per 128 u of width. 0.35 V of degeneration: the resistors' relative noise falls as
* 1/sqrt(V_R) and the mirrors' 1/f as 1/V_R. At ss_1v08_0c, x = 0.5 V leaves Vsd >= 0.2 V and pg sits near 0.21 V.
* MP0 feeds Rref: 35.35 kOhm = 0.35 V / 9.9 uA
XR0 vdd sp0 vss rppd w=1e-6 l=67.77e-6 b=1
XMP0 x pg sp0 vdd sg13_lv_pmos w=128e-6 l=4e-6 ng=16 as=19e-12 ad=19e-12 ps=146e-6 pd=146e-6
* Rref = 50.5 kOhm = (Rin + Rs)/2
XRREF x vss vss rppd w=1e-6 l=97.46e-6 b=1
* MP1: 19.8 uA (2 x MP0, two R0 units) to the nb1 replica. Each degenerated stage adds 4kT/(V_R*I) to the DAC1
* tail's relative noise power, so the nb1 branch runs at 5.3 x its former 3.71 uA (R1, RN1 and MP1 fell from
* 7.0, 8.3 and 5.8 uV to 2.2 x 2, 1.8 x 4 and 2.4 uV)
XR1A vdd sp1 vss rppd w=1e-6 l=67.77e-6 b=1
XR1B vdd sp1 vss rppd w=1e-6 l=67.77e-6 b=1
XMP1 nb1 pg sp1 vdd sg13_lv_pmos w=256e-6 l=4e-6 ng=32 as=38e-12 ad=38e-12 ps=292e-6 pd=292e-6
* MP2: 0.586 uA (= 2*I2) to the nr2 replica; 597 kOhm
XR2 vdd sp2 vss rppd w=0.5e-6 l=145.81e-6 b=7
XMP2 nr2 pg sp2 vdd sg13_lv_pmos w=7.58e-6 l=4e-6 ng=1 as=1.14e-12 ad=1.14e-12 ps=8.2e-6 pd=8.2e-6
* MP3: 1.24 uA (Iref/8) to the ncas diode; 283 kOhm (w = 2 u). The ncas noise reaches the DAC1 tail through its
* cascode at Vds = 0.13 V: 3.4 uV at 0.31 uA, 2.9 uV here
XR3 vdd sp3 vss rppd w=2e-6 l=138.24e-6 b=15
XMP3 ncas pg sp3 vdd sg13_lv_pmos w=16e-6 l=4e-6 ng=2 as=2.4e-12 ad=2.4e-12 ps=18e-6 pd=18e-6
* MP4: 0.31 uA (Iref/32) into Rmon = 40 Rref: mon = 1.25 vref at full Iref, = vref at 80 %; 1.13 MOhm
XR4 vdd sp4 vss rppd w=0.5e-6 l=138.24e-6 b=15
XMP4 mon pg sp4 vdd sg13_lv_pmos w=4e-6 l=4e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
XRMON mon vss vss rppd w=0.5e-6 l=98.68e-6 b=39
* NMOS REPLICAS OF THE DAC TAILS
* nb1: 4 x the DAC1 tail (W = 320 u, L = 20 u) at 19.8 uA, degenerated by four units equal to the tail's resistor,
* so the ratio is exact at every corner. This node is the DAC1 tail gate line: no series element.
XRN1A snr1 vss vss rppd w=1e-6 l=77.84e-6 b=1
XRN1B snr1 vss vss rppd w=1e-6 l=77.84e-6 b=1
XRN1C snr1 vss vss rppd w=1e-6 l=77.84e-6 b=1
XRN1D snr1 vss vss rppd w=1e-6 l=77.84e-6 b=1
XMNR1 nb1 nb1 snr1 vss sg13_lv_nmos w=320e-6 l=20e-6 ng=32 as=48e-12 ad=48e-12 ps=358e-6 pd=358e-6
* nr2: full copy of the DAC2 tail (W = 5 u, L = 10.55 u) at 0.586 uA; 341 kOhm
XRN2 snr2 vss vss rppd w=0.5e-6 l=83.24e-6 b=7
XMNR2 nr2 nr2 snr2 vss sg13_lv_nmos w=5e-6 l=10.55e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
* replica lines pulled low while en = 0
XMNO1 nb1 enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMNO2 nr2 enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* OTA BIAS SINKS
* 2.475 uA each (W = 40 u at the nb1 density, 80.8 kOhm)
XRI1 si1 vss vss rppd w=1e-6 l=77.52e-6 b=3
XMI1 ib1 nb1 si1 vss sg13_lv_nmos w=40e-6 l=20e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
XRI2 si2 vss vss rppd w=1e-6 l=77.52e-6 b=3
XMI2 ib2 nb1 si2 vss sg13_lv_nmos w=40e-6 l=20e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
* ibr (the replica's OTA) is cut by a series switch in sdm_rep at ready: its sink's drain and source then fall to
* 0 V and its 800 um2 channel took charge from nb1 (a 15 % dip of every nb1 current, 8 us to recover). So its gate
* is nr1g (nb1 while filt = 0, parked at vss once filt = 1, which the logic raises at ready with the replica off).
XRI3 si3 vss vss rppd w=1e-6 l=77.52e-6 b=3
XMI3 ibr nr1g si3 vss sg13_lv_nmos w=40e-6 l=20e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
* with the sink off and sdm_rep's series switch open, ibr would float: held at vss while filt = 1, and while
* en = 0 (nor1 is low then too)
XIBO ibr nor1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XIBE ibr enb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* PMOS REPLICAS OF THE DAC PMOS SOURCES
* pr1 sink: W = 10 u at the nb1 density, 0.619 uA; 323 kOhm
XRS1 ss1 vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XMS1 pr1 nb1 ss1 vss sg13_lv_nmos w=10e-6 l=20e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
* pr1: quarter of a DAC1 PMOS (W = 10 u, L = 10 u) at 0.619 uA; 404 kOhm
XRP1 vdd spr1 vss rppd w=0.5e-6 l=98.74e-6 b=7
XMPR1 pr1 pr1 spr1 vdd sg13_lv_pmos w=10e-6 l=10e-6 ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
* pr2 sink: half the nr2 replica (W = 2.5 u, L = 10.55 u) at 0.293 uA; 682 kOhm
XRS2 ss2 vss vss rppd w=0.5e-6 l=83.20e-6 b=15
XMS2 pr2 nr2 ss2 vss sg13_lv_nmos w=2.5e-6 l=10.55e-6 ng=1 as=0.75e-12 ad=0.75e-12 ps=5.6e-6 pd=5.6e-6
* pr2: full copy of a DAC2 PMOS (W = 5 u, L = 10.55 u) at 0.293 uA; 853 kOhm
XRP2 vdd spr2 vss rppd w=0.5e-6 l=104.23e-6 b=15
XMPR2 pr2 pr2 spr2 vdd sg13_lv_pmos w=5e-6 l=10.55e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
* DAC CASCODE BIASES
* ncas = 0.33 V (1.24 uA * 267 kOhm at w = 2 u) + Vgs of a diode at the DAC cascodes' 0.25 uA/um: the DAC main devices get
* Vds = 0.33 - 0.2 = 0.13 V
XRC1 sc1 vss vss rppd w=2e-6 l=130.22e-6 b=15
XMNC ncas ncas sc1 vss sg13_lv_nmos w=5e-6 l=1e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
* pcas = vdd - 0.36 V (0.29 uA * 1.23 MOhm) - Vsg of a diode at the DAC PMOS cascodes' 0.062 uA/um
XMS3 pcas nb1 ss3 vss sg13_lv_nmos w=5e-6 l=20e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
XRS3 ss3 vss vss rppd w=0.5e-6 l=78.81e-6 b=15
XRC2 vdd sc2 vss rppd w=0.5e-6 l=150.15e-6 b=15
XMPC pcas pcas sc2 vdd sg13_lv_pmos w=5e-6 l=1e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
* GATE-LINE FILTERS AND DECOUPLING
* nb1 carries the whole chain's noise (amplifier, Rref, MP0, MP1, the nb1 replica) to DAC1's tail, 1:1 on 0.5 V
* at the input, and has no series element. An RC on the line does filter the chain's white noise (in-band power
* scales as (pi/2)*fc/20 kHz), but only while its resistor's own 4kTR stays below the chain's noise resistance
* (60 to 300 kOhm). Gate leakage of up to 7 nA on the DAC gates bounds that resistor to about 1 mV/I_leak, so a
* useful corner asks for nF of MIM. A resistor with its corner above the band only adds 4kTR (the former
* 0.3-0.6 MOhm pseudo-resistor gave 18.8 uV). 5.05 pF MIM to vss on the replica node.
XCF1 nb1 vss cap_cmim w=58e-6 l=58e-6
* nb2, pb1, pb2: NMOS pseudo-resistors (gate at vdd, bounded value over corners, small gate area so their own
* tunnelling stays < 1 nA) with a MIM to the sources' rail, bypassed while filt = 0 (an NMOS with gate at vdd
* conducts at 0.29..0.64 V even at ss; the pb lines add a PMOS, gate nor1, so they follow their replica near vdd
* during the supply ramp). nb2/pb2 carry DAC2, whose noise enters after the first integrator's gain (< 0.01 uV in
* noise1). nb2: 5 pF; the line settles in ~10 us (14 us at ss_1v08_0c). With 1 pF the whole-modulator start-up deck
* met its known solver stop at a clock edge (a pivoting failure that moves with any change of the circuit, see
* doc/notes/timestep-too-small-at-clock-edges.md); with 5 pF it ran through without a rerun. pb2: 0.5 pF, so DAC2
* PMOS settles within 16 us at ss_1v08_0c (2 pF: 25 us). pb1: 2 pF (its noise is common to both DAC1 PMOS).
* nb2: W/L = 0.15/10 (0.3..0.6 MOhm)
XPR2 nr2 vdd nb2 vss sg13_lv_nmos w=0.15e-6 l=10e-6 ng=1 as=0.05e-12 ad=0.05e-12 ps=0.8e-6 pd=0.8e-6
XCF2 nb2 vss cap_cmim w=58e-6 l=58e-6
XBY2 nb2 byn nr2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* pb1: W/L = 0.6/5 (40..60 kOhm)
XPR3 pr1 vdd pb1 vss sg13_lv_nmos w=0.6e-6 l=5e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XCF3 vdd pb1 cap_cmim w=36.5e-6 l=36.5e-6
XBY3 pb1 byn pr1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XBY3P pb1 nor1 pr1 vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* pb2: W/L = 0.6/5 (40..60 kOhm)
XPR4 pr2 vdd pb2 vss sg13_lv_nmos w=0.6e-6 l=5e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XCF4 vdd pb2 cap_cmim w=18.3e-6 l=18.3e-6
XBY4 pb2 byn pr2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XBY4P pb2 nor1 pr2 vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* PB1 START-UP BOOSTER
* pb1 starts at vdd and its replica has 0.62 uA and ~0.46 MOhm of source impedance: alone, DAC1 PMOS reached 2 %
* 43 us after the ramp. Seven more copies of the replica (W = 70 u, L = 10 u: 7 x MPR1) and of its sink (7 x MS1),
* with seven resistor units equal to XRP1 / XRS1 (an exact ratio at every corner), join pr1 while filt = 0: 8x the
* current (4.3 uA more, during start-up only) at the same density, so pb1 does not step when they leave
* (dacfilt: shift <= 0.3 %; the rest is the DAC gates' leakage across the replica's impedance).
XRP1B1 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B2 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B3 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B4 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B5 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B6 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XRP1B7 vdd spr1b vss rppd w=0.5e-6 l=98.74e-6 b=7
XMPR1B pr1bd pr1g spr1b vdd sg13_lv_pmos w=70e-6 l=10e-6 ng=7 as=10.5e-12 ad=10.5e-12 ps=80e-6 pd=80e-6
* joins the booster's drain to pr1 while filt = 0. At 1 u it dropped 13 mV at ss_1v08_0c with res and cap bcs,
* which moved DAC1's PMOS current by 0.51 % when the booster left; at 10 u its leakage at ff_1v32_70c moved it 1.1 %.
* 4 u keeps both under 0.2 % at every corner.
XSP1B pr1bd byn pr1 vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
XRS1B1 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B2 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B3 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B4 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B5 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B6 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XRS1B7 ss1b vss vss rppd w=0.5e-6 l=78.81e-6 b=7
XMS1B pr1sd nr1g ss1b vss sg13_lv_nmos w=70e-6 l=20e-6 ng=7 as=10.5e-12 ad=10.5e-12 ps=80e-6 pd=80e-6
XSS1B pr1sd byn pr1 vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 ; as XSP1B
* the booster's drains would float while filt = 1 (both of their devices off): held at vdd / vss
XPU3 pr1bd byn vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XPD3 pr1sd nor1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* the booster gates get their own nodes: joined to pr1 / nb1 while filt = 0 (transmission gates), parked at vdd /
* vss while filt = 1 (device off, no gate tunnelling into pr1 / nb1); nr1g also gates the ibr sink (XMI3)
XSG1N pr1g byn pr1 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XSG1P pr1g nor1 pr1 vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XPU1 pr1g byn vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XSG2N nr1g byn nb1 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XSG2P nr1g nor1 nb1 vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XPD2 nr1g nor1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* VCM AND SUPPLY TAPS
* 1.2 MOhm string (1 uA) with 4 pF to each rail. At 2.4 MOhm and 2 pF the search and the start of the loop moved
* vcm by up to 20 mV, and both OTA output common modes with it, for 6 us after ready (startup at tt, 20.4 us).
* tapr and tapf sit 67 and 149 of its 4678 length units above vcm, so that the supply check trips near 0.98 V
* rising and 0.93 V falling (trip bench).
XMVS vt enb vdd vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
XRV1 vt tapf vss rppd w=1e-6 l=68.45e-6 b=31
XRV4 tapf tapr vss rppd w=1e-6 l=20.5e-6 b=3
XRV5 tapr vcm vss rppd w=1e-6 l=16.75e-6 b=3
XRV2 vcm vlow vss rppd w=1e-6 l=27.75e-6 b=3
XRV3 vlow vss vss rppd w=1e-6 l=69.59e-6 b=31
XCV1 vcm vss cap_cmim w=51.6e-6 l=51.6e-6
XCV2 vdd vcm cap_cmim w=51.6e-6 l=51.6e-6
* BIAS_OK
* Two comparators, each a 5-transistor OTA and a PMOS common source.
* The second stage is a PMOS of twice the OTA load's size against a sink equal to the tail, so it trips where the
* OTA is balanced (no systematic offset; the first cut with an inverter after the OTA tripped 70 mV early at ff).
* Tails and sinks ~0.12 uA each (W = 1 u: a quarter of the bias diode's width at its halved current).
* A: mon > vref (Iref above 80 %); ka2 = 0 when true
XKAT kat nbias vss vss sg13_lv_nmos w=1e-6 l=4e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKA1 kad mon kat vss sg13_lv_nmos w=4e-6 l=2e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
XKA2 kao vref kat vss sg13_lv_nmos w=4e-6 l=2e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
XKA3 kad kad vdd vdd sg13_lv_pmos w=1e-6 l=2e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKA4 kao kad vdd vdd sg13_lv_pmos w=1e-6 l=2e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKA5 ka2 kao vdd vdd sg13_lv_pmos w=2e-6 l=2e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XKA6 ka2 nbias vss vss sg13_lv_nmos w=1e-6 l=4e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* B: vtap > vref (supply check); kb2 = 0 when true. Pair and loads 4x the first cut's area: 2.9 mV sigma of the
* trip in the trip bench against 5.8
XKBT kbt nbias vss vss sg13_lv_nmos w=1e-6 l=4e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XKB1 kbd vtap kbt vss sg13_lv_nmos w=8e-6 l=4e-6 ng=1 as=2.4e-12 ad=2.4e-12 ps=16.6e-6 pd=16.6e-6
XKB2 kbo vref kbt vss sg13_lv_nmos w=8e-6 l=4e-6 ng=1 as=2.4e-12 ad=2.4e-12 ps=16.6e-6 pd=16.6e-6
XKB3 kbd kbd vdd vdd sg13_lv_pmos w=2e-6 l=4e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XKB4 kbo kbd vdd vdd sg13_lv_pmos w=2e-6 l=4e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XKB5 kb2 kbo vdd vdd sg13_lv_pmos w=4e-6 l=4e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
XKB6 kb2 nbias vss vss sg13_lv_nmos w=1e-6 l=4e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* tap select for the hysteresis: tapr while the supply reads low, tapf once it reads high
XSUP1P supok kb2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XSUP1N supok kb2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XTRN vtap kb2 tapr vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XTRP vtap supok tapr vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XTFN vtap supok tapf vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XTFP vtap kb2 tapf vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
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
