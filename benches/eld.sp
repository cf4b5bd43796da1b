eld: clock edge to DAC1 output current crossing half its step, against the overdrive at the comparator
* The real sdm_int2 drives the comparator. Its input is the bench's own source standing in for int1's outputs: a
* piecewise-constant v1 = T2 dv2/dt that walks v2 through -20 (setup), +50, -50, +10, -10, +1 and -1 mV at the
* seven rising edges, so that q toggles at every decision; each edge's real overdrive is printed beside its delay
* (it scales with R2*C2 at the corner). sdm_ref biases int2 and the DACs; the DACs drive estimates of the summing
* nodes, whose resistors give the DC path that an integrator's own summing node lacks.
.param tclk = 390.625n
.param tr0 = {tclk/2}
.param t2 = 1.25u
Vdd vdd 0 {vdd}
* clock: from a logic driver, 100 ps edges, 100 Ohm output resistance; first rising edge at tclk/2
Vclk clks 0 PULSE(0 {vdd} {tr0} 100p 100p {tclk/2-100p} {tclk})
Rclk clks clk 100
Vref vrefs 0 0.5
Rvref vrefs vref 100
Ven en 0 {vdd}
Vf filt 0 {vdd}
Vc4 code4 0 {vdd}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0

* int1's outputs as seen by int2: slopes in V per clock, one segment a clock
.param s0 = {-0.020/0.5}
.param s1 = {(0.050 + 0.020)}
.param s2 = {(-0.050 - 0.050)}
.param s3 = {(0.010 + 0.050)}
.param s4 = {(-0.010 - 0.010)}
.param s5 = {(0.001 + 0.010)}
.param s6 = {(-0.001 - 0.001)}
.param k = {t2/tclk}
Vd1 v1d 0 PWL(0 0 1n {k*s0} {tr0} {k*s0} {tr0+1p} {k*s1} {tr0+tclk} {k*s1} {tr0+tclk+1p} {k*s2}
+ {tr0+2*tclk} {k*s2} {tr0+2*tclk+1p} {k*s3} {tr0+3*tclk} {k*s3} {tr0+3*tclk+1p} {k*s4}
+ {tr0+4*tclk} {k*s4} {tr0+4*tclk+1p} {k*s5} {tr0+5*tclk} {k*s5} {tr0+5*tclk+1p} {k*s6}
+ {tr0+6*tclk} {k*s6} {tr0+6*tclk+1p} 0)
Bv1p v1p 0 V = v(vcm) + 0.5*v(v1d)
Bv1n v1n 0 V = v(vcm) - 0.5*v(v1d)

Xref vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd 0 sdm_ref
Xint2 v1p v1n v2p v2n s2p s2n code4 code3 code2 code1 code0 vcm ib2 en vdd 0 sdm_int2
* the comparator's en rises 20 ns into the run, well before the first clock edge: while low it clears the latch
* to q = 0, so the first decision starts from a defined state
Vcen cen 0 PWL(0 0 20n 0 20.1n {vdd})
Xcmp v2p v2n clk cen q qb vdd 0 sdm_cmp
Xdac q qb s1p s1n d2p d2n nb1 pb1 nb2 pb2 ncas pcas en vdd 0 sdm_dac

* load estimates: the summing nodes as C1 (12.5 pF) with Rin and C2 (3.125 pF) with R2 to vcm; 0 V sources read
* DAC1's output current. OTA1's bias master as 0.4 V below vdd.
Vm1p s1p c1p 0
Vm1n s1n c1n 0
C1p c1p 0 12.5p
C1n c1n 0 12.5p
R1p c1p vcm 100k
R1n c1n vcm 100k
C2p d2p 0 3.125p
C2n d2n 0 3.125p
R2p d2p vcm 400k
R2n d2n vcm 400k
Vib1 vdd ib1 0.4

* wire/load estimates: q/qb to the DAC switch gates, gate lines between sdm_ref and sdm_dac, summing nodes
Cq q 0 20f
Cqb qb 0 20f
Cw1 nb1 0 50f
Cw2 pb1 0 50f
Cw3 nb2 0 50f
Cw4 pb2 0 50f
Cw5 ncas 0 50f
Cw6 pcas 0 50f
Cs2p s2p 0 30f
Cs2n s2n 0 30f
Cv2p v2p 0 30f
Cv2n v2n 0 30f

* 1 pA/V from every node to ground: at ss_1v08_0c_rc_bcs (slow transistors, fast passives) gmin stepping, source
* stepping and the transient fallback all failed (make crossed, 2026-12-22, and a copy of that deck with the
* reference's earlier Rz); with it the operating point converges there by source stepping, and the delay reads
* 0.45 % as on the earlier cells; the node that needs it has not been found
.options rshunt=1e12
.options method=gear reltol=1e-4
.control
save v(clk) i(vm1p) v(q) v(v2p) v(v2n) v(vdd)
tran 0.2n 2.9u
let vh = mean(v(vdd))/2
let tc = 390.625e-9
let v2d = v(v2p) - v(v2n)
* event k (k = 1..6): rising clock edge at tc/2 + k*tc
foreach k 1 2 3 4 5 6
  let te = tc/2 + $k*tc
  let t1 = te - 20e-9
  let t2 = te - 0.5e-9
  let t3 = te + 40e-9
  meas tran tck$k when v(clk)=$&vh rise=1 from=$&t1
  meas tran od$k find v2d at=$&t2
  meas tran ib$k find i(vm1p) at=$&t2
  meas tran ia$k find i(vm1p) at=$&t3
  let mid = (ib$k + ia$k)/2
  * a missed decision (no current step) reads as a full clock period of delay
  let tx$k = te + tc
  meas tran tx$k when i(vm1p)=$&mid cross=1 from=$&t2
  let ok = abs(ia$k - ib$k) gt 1e-6
  let d$k = 1e9*(ok*(tx$k - tck$k) + (1 - ok)*tc)
  let od$k = 1e3*od$k
end
echo "delay_ns_50mv_rise = $&d1"
echo "delay_ns_50mv_fall = $&d2"
echo "delay_ns_10mv_rise = $&d3"
echo "delay_ns_10mv_fall = $&d4"
echo "delay_ns_1mv_rise = $&d5"
echo "delay_ns_1mv_fall = $&d6"
echo "od_mv_50mv_rise = $&od1"
echo "od_mv_50mv_fall = $&od2"
echo "od_mv_10mv_rise = $&od3"
echo "od_mv_10mv_fall = $&od4"
echo "od_mv_1mv_rise = $&od5"
echo "od_mv_1mv_fall = $&od6"
let dw = (d5 + d6 + abs(d5 - d6))/2
let dpct = 100*dw*1e-9/tc
echo "delay_pct = $&dpct"
let mx = d1
let mn = d1
foreach k 2 3 4 5 6
  let mx = (mx + d$k + abs(mx - d$k))/2
  let mn = (mn + d$k - abs(mn - d$k))/2
end
let spread = mx - mn
echo "spread_ns = $&spread"
.endc
.end
