* eld: excess loop delay, clock edge (50 % of clk) to DAC1 output current crossing half its step.
* Real sdm_cmp drives the real sdm_dac biased by the real sdm_ref. Summing nodes held near vdd/2 by the integrator's
* impedance (estimate: bank capacitance to a vdd/2 source through Rin). The comparator input alternates sign every
* clock so that q toggles; overdrives 200, 50, 10, 1 mV, each once up and once down.
* Prints delay_pct (worse 1 mV edge / 390.625 ns * 100), delay_ns_<od>_rise/fall and spread_ns.
.param tclk = 390.625n
.param tr0 = {tclk/2}
Vdd vdd 0 {vdd}
* clock: from a logic driver, 100 ps edges, 100 Ohm output resistance; first rising edge at tclk/2
Vclk clks 0 PULSE(0 {vdd} {tr0} 100p 100p {tclk/2-100p} {tclk})
Rclk clks clk 100
* comparator inputs: int2 outputs, estimated as 1 kOhm source resistance and 1 pF (C2 bank, wiring)
* wire/load estimate. Differential input changes a quarter period after each falling clock edge.
* decisions at rising edges k = 0..8: -200 (setup), +200, -200, +50, -50, +10, -10, +1, -1 mV
Vd dif 0 PWL(0 -0.2 {1.25*tclk} -0.2 {1.25*tclk+1n} 0.2 {2.25*tclk} 0.2 {2.25*tclk+1n} -0.2
+ {3.25*tclk} -0.2 {3.25*tclk+1n} 0.05 {4.25*tclk} 0.05 {4.25*tclk+1n} -0.05 {5.25*tclk} -0.05 {5.25*tclk+1n} 0.01
+ {6.25*tclk} 0.01 {6.25*tclk+1n} -0.01 {7.25*tclk} -0.01 {7.25*tclk+1n} 0.001 {8.25*tclk} 0.001
+ {8.25*tclk+1n} -0.001)
Bp inps 0 V = {vdd/2} + 0.5*v(dif)
Bn inns 0 V = {vdd/2} - 0.5*v(dif)
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 1p
Cinn inn 0 1p
Xcmp inp inn clk q qb vdd 0 sdm_cmp
* q/qb wiring to the DAC switch gates * wire/load estimate
Cq q 0 20f
Cqb qb 0 20f
Xdac q qb s1p s1n s2p s2n nb1 pb1 nb2 pb2 ncas pcas vdd 0 sdm_dac
* reference: bench vref through 1 kOhm, filters in (filt = 1), OTA bias inputs as 0.4 V below vdd (estimate)
Vref vrefs 0 0.5
Rvref vrefs vref 1k
Cvref vref 0 10p
Ven en 0 {vdd}
Vf filt 0 {vdd}
Vib1 vdd ib1 0.4
Vib2 vdd ib2 0.4
Vibr vdd ibr 0.4
Xref vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd 0 sdm_ref
* gate-line wiring between sdm_ref and sdm_dac * wire/load estimate
Cw1 nb1 0 50f
Cw2 pb1 0 50f
Cw3 nb2 0 50f
Cw4 pb2 0 50f
Cw5 ncas 0 50f
Cw6 pcas 0 50f
* summing nodes: int1 C1 bank (12.5 pF) and Rin (100 kOhm) to vdd/2; int2 C2 (3.125 pF) and R2 (400 kOhm);
* 0 V sources read the DAC output currents * load estimate
Vcm cm 0 {vdd/2}
Vm1p s1p c1p 0
Vm1n s1n c1n 0
C1p c1p 0 12.5p
C1n c1n 0 12.5p
R1p c1p cm 100k
R1n c1n cm 100k
C2p s2p 0 3.125p
C2n s2n 0 3.125p
R2p s2p cm 400k
R2n s2n cm 400k
.ic v(xcmp.la)=0 v(xcmp.lb)={vdd}
.options method=gear reltol=1e-4
.control
save v(clk) i(vm1p) v(q) v(qb) v(s1p) v(vdd)
tran 0.2n 3.6u
let vh = mean(v(vdd))/2
let tc = 390.625e-9
* event k (k = 1..8): rising clock edge at tc/2 + k*tc
foreach k 1 2 3 4 5 6 7 8
  let te = tc/2 + $k*tc
  let t1 = te - 20e-9
  let t2 = te - 0.5e-9
  let t3 = te + 40e-9
  meas tran tck$k when v(clk)=$&vh rise=1 from=$&t1
  meas tran ib$k find i(vm1p) at=$&t2
  meas tran ia$k find i(vm1p) at=$&t3
  let mid = (ib$k + ia$k)/2
  * a missed decision (no current step) reads as a full clock period of delay
  let tx$k = te + tc
  meas tran tx$k when i(vm1p)=$&mid cross=1 from=$&t2
  let ok = abs(ia$k - ib$k) gt 1e-6
  let d$k = 1e9*(ok*(tx$k - tck$k) + (1 - ok)*tc)
end
echo "delay_ns_200mv_rise = $&d1"
echo "delay_ns_200mv_fall = $&d2"
echo "delay_ns_50mv_rise = $&d3"
echo "delay_ns_50mv_fall = $&d4"
echo "delay_ns_10mv_rise = $&d5"
echo "delay_ns_10mv_fall = $&d6"
echo "delay_ns_1mv_rise = $&d7"
echo "delay_ns_1mv_fall = $&d8"
let dw = (d7 + d8 + abs(d7 - d8))/2
let dpct = 100*dw*1e-9/tc
echo "delay_pct = $&dpct"
let mx = d1
let mn = d1
foreach k 2 3 4 5 6 7 8
  let mx = (mx + d$k + abs(mx - d$k))/2
  let mn = (mn + d$k - abs(mn - d$k))/2
end
let spread = mx - mn
echo "spread_ns = $&spread"
.endc
.end
