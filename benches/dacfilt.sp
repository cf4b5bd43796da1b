* dacfilt: DAC1 and DAC2 currents at the DC operating point with the gate-line filters in (filt = 1) and bypassed
* (filt = 0), gate and junction leakage as the models give it. sdm_dac biased by the real sdm_ref; summing nodes
* held at vdd/2 (the integrators' virtual grounds). Each current comes from two operating points (q = 1, q = 0):
* PMOS into s1p = i(s1p) at q = 0, PMOS into s1n = i(s1n) at q = 1, tail = PMOS(s1p) - i(s1p) at q = 1.
* Prints every current in uA and shift_pct = the worst |change| in percent.
Vdd vdd 0 {vdd}
Vref vrefs 0 0.5
Rvref vrefs vref 1k
Cvref vref 0 10p
Ven en 0 {vdd}
Vf filt 0 {vdd}
Vq q 0 {vdd}
Vqb qb 0 0
V1p s1p 0 {vdd/2}
V1n s1n 0 {vdd/2}
V2p s2p 0 {vdd/2}
V2n s2n 0 {vdd/2}
* OTA bias inputs: diode-connected PMOS of the OTA cells, estimated by a 0.4 V drop from vdd
Vib1 vdd ib1 0.4
Vib2 vdd ib2 0.4
Vibr vdd ibr 0.4
Xref vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd 0 sdm_ref
Xdac q qb s1p s1n s2p s2n nb1 pb1 nb2 pb2 ncas pcas en vdd 0 sdm_dac
.control
* filt = 1, q = 1
op
let a = i(V1p)
let b = i(V1n)
let c = i(V2p)
let d = i(V2n)
set f1q1p = "$&a"
set f1q1n = "$&b"
set f1q1p2 = "$&c"
set f1q1n2 = "$&d"
* filt = 1, q = 0
alter Vq dc = 0
alter Vqb dc = $&vdd
op
let a = i(V1p)
let c = i(V2p)
set f1q0p = "$&a"
set f1q0p2 = "$&c"
* filt = 0, q = 0
alter Vf dc = 0
op
let a = i(V1p)
let c = i(V2p)
set f0q0p = "$&a"
set f0q0p2 = "$&c"
* filt = 0, q = 1
alter Vq dc = $&vdd
alter Vqb dc = 0
op
let p1p_f0 = 1e6*$f0q0p
let p1n_f0 = 1e6*i(V1n)
let t1_f0 = p1p_f0 - 1e6*i(V1p)
let p2p_f0 = 1e6*$f0q0p2
let p2n_f0 = 1e6*i(V2n)
let t2_f0 = p2p_f0 - 1e6*i(V2p)
let p1p_f1 = 1e6*$f1q0p
let p1n_f1 = 1e6*$f1q1n
let t1_f1 = p1p_f1 - 1e6*$f1q1p
let p2p_f1 = 1e6*$f1q0p2
let p2n_f1 = 1e6*$f1q1n2
let t2_f1 = p2p_f1 - 1e6*$f1q1p2
let s1 = abs(p1p_f1/p1p_f0 - 1)
let s2 = abs(p1n_f1/p1n_f0 - 1)
let s3 = abs(t1_f1/t1_f0 - 1)
let s4 = abs(p2p_f1/p2p_f0 - 1)
let s5 = abs(p2n_f1/p2n_f0 - 1)
let s6 = abs(t2_f1/t2_f0 - 1)
* max(a, b) = (a + b + |a - b|)/2
let sa = (s1 + s2 + abs(s1 - s2))/2
let sb = (s3 + s4 + abs(s3 - s4))/2
let sc = (s5 + s6 + abs(s5 - s6))/2
let sab = (sa + sb + abs(sa - sb))/2
let shift = 100*(sab + sc + abs(sab - sc))/2
echo "dac1_tail_ua_filt1 = $&t1_f1"
echo "dac1_tail_ua_filt0 = $&t1_f0"
echo "dac1_pmos_p_ua_filt1 = $&p1p_f1"
echo "dac1_pmos_p_ua_filt0 = $&p1p_f0"
echo "dac1_pmos_n_ua_filt1 = $&p1n_f1"
echo "dac1_pmos_n_ua_filt0 = $&p1n_f0"
echo "dac2_tail_ua_filt1 = $&t2_f1"
echo "dac2_tail_ua_filt0 = $&t2_f0"
echo "dac2_pmos_p_ua_filt1 = $&p2p_f1"
echo "dac2_pmos_p_ua_filt0 = $&p2p_f0"
echo "dac2_pmos_n_ua_filt1 = $&p2n_f1"
echo "dac2_pmos_n_ua_filt0 = $&p2n_f0"
echo "shift_pct = $&shift"
.endc
.end
