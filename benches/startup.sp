* startup: the whole modulator through a supply ramp with en tied high
.param ts=390.625n
.param tramp=10u
.param tclk0={tramp+100n}
.include circuit/sdm_core.spice
.include circuit/sdm_top.spice
.model sdm_cal_logic d_cosim(simulation="$ROOT/build/cosim/sdm_cal_cosim.so")

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ren vdd en 1k
Vref vrefs 0 0.5
Rvref vrefs vref 100
* input at zero, common mode following the supply (vdd/2 through the source resistors)
Rcp vdd ap 100k
Rcn ap 0 100k
Rsp ap vip 1k
Rsn ap vin 1k
* input pins: pad, ESD and wiring estimate; the bench's common-mode divider is decoupled
Cinp vip 0 0.5p
Cinn vin 0 0.5p
Cap ap 0 10p
Vclk clks 0 pulse(0 {vdd} {tclk0} 1n 1n {ts/2-1n} {ts})
Rclk clks clk 50
Rovr ovr 0 1k
Roc4 oc4 0 1k
Roc3 oc3 0 1k
Roc2 oc2 0 1k
Roc1 oc1 0 1k
Roc0 oc0 0 1k
Xtop vip vin clk vref en ovr oc4 oc3 oc2 oc1 oc0 q qb ready code4 code3 code2 code1 code0
+ bias_ok filt v1p v1n v2p v2n vdd 0 sdm_top

* CLOCK-EDGE GRID
.include benches/edge_grid.sp

* gear, tighter pivots and 1 fF on every node (a wiring estimate)
.options method=gear pivrel=1e-2 pivtol=1e-15 cshunt=1e-15
.control
save v(vdd) v(ready) v(bias_ok) v(xtop.rrst) v(v1p) v(v1n) v(v2p) v(v2n)
+ v(xtop.xcore.xref.si1) v(xtop.xcore.xref.si2) v(xtop.xcore.xref.snr1)
+ v(xtop.xcore.xdac.t1r) v(xtop.xcore.xdac.t2r) v(xtop.xcore.xdac.p1pr) v(xtop.xcore.xdac.p2pr)

* numerics of the loop deck: trtol = 1 on the clock-edge grid up to ready, then xtrtol = 7 without the
* falling-edge grid
stop when v(ready) > 0.8
tran 5n 50u 0 48.8n
let tnow = time[length(time) - 1]
if tnow < 50e-6
delete all
alter vgridf pwl = [ 0 0 1 0 ]
set xtrtol=7
resume
end
rusage all > startup_usage.txt
echo "tramp 10e-6 clock 390.625e-9" > startup_meta.txt
* Bias currents are read as the voltages across their rppd degeneration (2 % of the voltage is 2 % of the
* current). The replica's bias is left out, since it turns off at ready.
let ib1 = v(xtop.xcore.xref.si1)
let ib2 = v(xtop.xcore.xref.si2)
let iref = v(xtop.xcore.xref.snr1)
let idac1n = v(xtop.xcore.xdac.t1r)
let idac2n = v(xtop.xcore.xdac.t2r)
let idac1p = v(vdd) - v(xtop.xcore.xdac.p1pr)
let idac2p = v(vdd) - v(xtop.xcore.xdac.p2pr)
let cm1 = (v(v1p) + v(v1n)) / 2
let cm2 = (v(v2p) + v(v2n)) / 2
let rrst = v(xtop.rrst)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdd) v(ready) v(bias_ok) rrst ib1 ib2 iref idac1n idac2n idac1p idac2p cm1 cm2
.endc
.end
