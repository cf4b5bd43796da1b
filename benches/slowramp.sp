* slowramp: the whole modulator through a 1 ms supply ramp with en tied high, against the same start on a 10 us ramp
.param ts=390.625n
.param tramp=10u
.include circuit/sdm_core.spice
.include circuit/sdm_top.spice
.model sdm_cal_logic d_cosim(simulation="$ROOT/build/cosim/sdm_cal_cosim.so")

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ren vdd en 1k
Vref vrefs 0 0.5
Rvref vrefs vref 100
* input at zero, common mode following the supply
Rcp vdd ap 100k
Rcn ap 0 100k
Rsp ap vip 1k
Rsn ap vin 1k
Cinp vip 0 0.5p
Cinn vin 0 0.5p
Cap ap 0 10p
* The clock runs through the ramp, from a buffer on the same supply, so the search can start whenever bias_ok
* lets it.
Vck ck1 0 pulse(0 1 100n 1n 1n {ts/2-1n} {ts})
Bclk clks 0 V = v(vdd) * v(ck1)
Rclk clks clk 50
Rovr ovr 0 1k
Roc4 oc4 0 1k
Roc3 oc3 0 1k
Roc2 oc2 0 1k
Roc1 oc1 0 1k
Roc0 oc0 0 1k
Xtop vip vin clk vref en ovr oc4 oc3 oc2 oc1 oc0 q qb ready code4 code3 code2 code1 code0
+ bias_ok filt v1p v1n v2p v2n vdd 0 sdm_top

* numerics 1 of the loop deck
.options method=gear pivrel=1e-2 pivtol=1e-15 cshunt=1e-15
.control
save v(vdd) v(ready) v(clk) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xtop.xcore.xdac.t1r) v(xtop.xcore.xdac.t2r) v(xtop.xcore.xdac.p1pr) v(xtop.xcore.xdac.p2pr)
set wr_singlescale
set wr_vecnames

* FAST RAMP
tran 5n 50u 0 5n
rusage all > slowramp_usage.txt
let idac1n = v(xtop.xcore.xdac.t1r)
let idac2n = v(xtop.xcore.xdac.t2r)
let idac1p = v(vdd) - v(xtop.xcore.xdac.p1pr)
let idac2p = v(vdd) - v(xtop.xcore.xdac.p2pr)
wrdata slowramp_fast.txt v(vdd) v(ready) v(code4) v(code3) v(code2) v(code1) v(code0) idac1n idac2n idac1p idac2p

* SLOW RAMP
reset
alterparam tramp = 1m
reset
tran 5n 1.04m 0 5n
rusage all >> slowramp_usage.txt
let idac1n = v(xtop.xcore.xdac.t1r)
let idac2n = v(xtop.xcore.xdac.t2r)
let idac1p = v(vdd) - v(xtop.xcore.xdac.p1pr)
let idac2p = v(vdd) - v(xtop.xcore.xdac.p2pr)
wrdata slowramp_slow.txt v(vdd) v(ready) v(code4) v(code3) v(code2) v(code1) v(code0) idac1n idac2n idac1p idac2p
.endc
.end
