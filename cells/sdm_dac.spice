* q = 1 pulls I1 out of s1p and pushes I1 into s1n (DAC2 the same with I2 on s2p/s2n). sdm_ref's replica diodes have
* these devices' L, density and degeneration. Headroom at ss_1v08_0c with the summing nodes at 0.54 V: NMOS 0.2 (R)
* + 0.13 (main) + 0.1 (cascode) + 0.03 (switch); PMOS 0.25 + 0.13 + 0.1 from 1.08 V, which leaves 0.06 V.
.subckt sdm_dac q qb s1p s1n s2p s2n nb1 pb1 nb2 pb2 ncas pcas en vdd vss
* ---------------- off state ----------------
* While en = 0 sdm_ref holds every gate line at its off rail, so each node between a main device and its cascode
* would be left between two off devices. The parks tie it to its own degeneration node, where it sees only the
* main device's Vds (about 0.13 V) while on, so their leakage stays far below the DAC2 currents.
XEI enb en vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6
XEIP enb en vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* ---------------- DAC1 ----------------
* NMOS tail 4.95 uA: 0.2 V / 4.95 uA = 40.4 kOhm (155 squares of 260 Ohm), w=1 u, 2 segments
XR1T t1r vss vss rppd w=1e-6 l=77.84e-6 b=1
* tail main: W/L = 4 at L = 20 u puts it in weak inversion (Vgs ~0.28 V); 1600 um2 for 1/f (the tail's noise
* reaches the input 1:1, all of it steered to one side)
XM1T t1c nb1 t1r vss sg13_lv_nmos w=80e-6 l=20e-6 ng=8 as=12e-12 ad=12e-12 ps=97e-6 pd=97e-6
* tail cascode: 0.25 uA/um density, same as its bias diode in sdm_ref
XM1C t1s ncas t1c vss sg13_lv_nmos w=20e-6 l=1e-6 ng=4 as=3e-12 ad=3e-12 ps=25e-6 pd=25e-6
XK1T t1c enb t1r vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; off: park
* steering switches: gate swing 0/vdd; 4 u / 0.13 u keeps the drop ~50 mV at ss_1v08_0c (body effect at 0.49 V source)
* so the tail cascode stays saturated; still small enough for sub-ns switching
XM1SP s1p q t1s vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2 as=0.8e-12 ad=0.8e-12 ps=6e-6 pd=6e-6
XM1SN s1n qb t1s vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2 as=0.8e-12 ad=0.8e-12 ps=6e-6 pd=6e-6
* PMOS sources 2.475 uA each: 0.25 V / 2.475 uA = 101 kOhm (388 squares), w=1 u, 4 segments
XR1PP vdd p1pr vss rppd w=1e-6 l=97.14e-6 b=3
XR1PN vdd p1nr vss rppd w=1e-6 l=97.14e-6 b=3
* PMOS main: W/L = 4 at L = 10 u (weak inversion, Vsg ~0.46 V), 400 um2: a quarter of the first cut's gate, for a
* 4x lighter pb1 line (start-up) and 4x less gate leakage on it (dacfilt at ff_1v32_70c); +0.3 uV of noise1
XM1PP p1pc pb1 p1pr vdd sg13_lv_pmos w=40e-6 l=10e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
XM1PN p1nc pb1 p1nr vdd sg13_lv_pmos w=40e-6 l=10e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
* PMOS cascodes: 0.062 uA/um, same density as the pcas diode in sdm_ref
XM1CP s1p pcas p1pc vdd sg13_lv_pmos w=40e-6 l=1e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
XM1CN s1n pcas p1nc vdd sg13_lv_pmos w=40e-6 l=1e-6 ng=4 as=6e-12 ad=6e-12 ps=45e-6 pd=45e-6
XK1PP p1pc en p1pr vdd sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; off: park
XK1PN p1nc en p1nr vdd sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; off: park
* ---------------- DAC2 (I2/I1 = 0.1184) ----------------
* NMOS tail 0.586 uA: 0.2 V -> 341 kOhm (1312 squares), w=0.5 u, 8 segments
XR2T t2r vss vss rppd w=0.5e-6 l=83.24e-6 b=7
* tail main: W/L = 4 * 0.1184 = 0.474 at L = 10.55 u, 53 um2 (1/32 of the first cut's 1704 um2: DAC2's noise enters
* after the first integrator's gain; the light nb2 line settles in a few us)
XM2T t2c nb2 t2r vss sg13_lv_nmos w=5e-6 l=10.55e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
* cascode at the same 0.25 uA/um density as DAC1's
XM2C t2s ncas t2c vss sg13_lv_nmos w=2.36e-6 l=1e-6 ng=1 as=0.7e-12 ad=0.7e-12 ps=5.3e-6 pd=5.3e-6
XK2T t2c enb t2r vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; off: park
* steering switches: 0.586 uA only, 1 u / 0.13 u (small load on q/qb, < 10 mV drop at ss)
XM2SP s2p q t2s vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XM2SN s2n qb t2s vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* PMOS sources 0.293 uA each: 0.25 V -> 853 kOhm (3281 squares), w=0.5 u, 16 segments
XR2PP vdd p2pr vss rppd w=0.5e-6 l=104.23e-6 b=15
XR2PN vdd p2nr vss rppd w=0.5e-6 l=104.23e-6 b=15
* PMOS main: W/L = 0.474 at L = 10.55 u, 53 um2 (as the tail: the pb2 line went from 59 us to < 12 us of settling)
XM2PP p2pc pb2 p2pr vdd sg13_lv_pmos w=5e-6 l=10.55e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
XM2PN p2nc pb2 p2nr vdd sg13_lv_pmos w=5e-6 l=10.55e-6 ng=1 as=1.5e-12 ad=1.5e-12 ps=10.6e-6 pd=10.6e-6
* PMOS cascodes at 0.062 uA/um, as DAC1's
XM2CP s2p pcas p2pc vdd sg13_lv_pmos w=4.7e-6 l=1e-6 ng=1 as=1.4e-12 ad=1.4e-12 ps=10.4e-6 pd=10.4e-6
XM2CN s2n pcas p2nc vdd sg13_lv_pmos w=4.7e-6 l=1e-6 ng=1 as=1.4e-12 ad=1.4e-12 ps=10.4e-6 pd=10.4e-6
XK2PP p2pc en p2pr vdd sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; off: park
XK2PN p2nc en p2nr vdd sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; off: park
.ends sdm_dac
