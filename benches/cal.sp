* cal: start-up search on transistors with the logic in d_cosim, then R*C of the loop's own integrators at the found code
.param ts=390.625n
.param tclk0=100n
.param vdc=0.1
.param vtone=0.05
.param ftone=160k
.include circuit/sdm_core.spice
.include circuit/sdm_top.spice
.model sdm_cal_logic d_cosim(simulation="$ROOT/build/cosim/sdm_cal_cosim.so")

Vdd vdd 0 {vdd}
Vref vrefs 0 0.5
Rvref vrefs vref 100
* Input: 0.4 of full scale DC (0.1 V a side across each input resistor, as the loop sees it at that input) and a
* 0.2 FS test tone at fs/16, so that a window of 32 clocks holds two whole periods.
Vinp ap 0 sin({vdd/2 + vdc} {vtone} {ftone})
Vinn an 0 sin({vdd/2 - vdc} {-vtone} {ftone})
Rsp ap vip 1k
Rsn an vin 1k
* input pins: pad, ESD and wiring estimate
Cinp vip 0 0.5p
Cinn vin 0 0.5p
Vclk clks 0 pulse(0 {vdd} {tclk0} 1n 1n {ts/2-1n} {ts})
Rclk clks clk 50
Ven ens 0 pwl(0 0 1u 0 1.001u {vdd})
Ren ens en 1k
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

* MEASUREMENT GRID
* Breakpoints every 10 ns from 34 us keep the steps at 4 ns or less over the measurement window, whatever the
* largest step elsewhere.
Vwin win 0 pulse(0 1 34u 10n 10n 0 20n)
Rwin win 0 1meg

* gear, tighter pivots and 1 fF on every node (a wiring estimate)
.options method=gear pivrel=1e-2 pivtol=1e-15 cshunt=1e-15
.control
* The DAC currents into the summing nodes are the channel currents of the switch and cascode at each of them.
save v(vdd) v(ready) v(clk) v(q) v(qb) v(ap) v(an) v(vip) v(vin) v(v1p) v(v1n) v(v2p) v(v2n)
+ v(xtop.xcore.s1p) v(xtop.xcore.s1n) v(xtop.xcore.s2p) v(xtop.xcore.s2n)
+ @n.xtop.xcore.xdac.xm1sp.nsg13_lv_nmos[ids] @n.xtop.xcore.xdac.xm1cp.nsg13_lv_pmos[ids]
+ @n.xtop.xcore.xdac.xm1sn.nsg13_lv_nmos[ids] @n.xtop.xcore.xdac.xm1cn.nsg13_lv_pmos[ids]
+ @n.xtop.xcore.xdac.xm2sp.nsg13_lv_nmos[ids] @n.xtop.xcore.xdac.xm2cp.nsg13_lv_pmos[ids]
+ @n.xtop.xcore.xdac.xm2sn.nsg13_lv_nmos[ids] @n.xtop.xcore.xdac.xm2cn.nsg13_lv_pmos[ids]
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xtop.rclk) v(xtop.cmp_cal) v(xtop.xrep.vop) v(xtop.xrep.von)

* The search runs with trtol = 1 (forced by the XSPICE bridges) on the clock-edge grid, so that its decisions
* match the 5 ns deck. Once ready is high the replica is idle: the falling-edge grid is switched off and
* xtrtol = 7 takes over, until trtol = 1 comes back for the measurement window. The ready threshold sits above
* the bridges' undefined level (vdd/2) at every corner. A run that stops is not run again with other numerics,
* because signoff voids any run whose log holds an ngspice error (see
* doc/notes/timestep-too-small-at-clock-edges.md).
stop when v(ready) > 0.8
tran 5n 46.6u 0 48.8n
let tnow = time[length(time) - 1]
if tnow < 34e-6
delete all
alter vgridf pwl = [ 0 0 1 0 ]
set xtrtol=7
stop when time > 34e-6
resume
end
let tnow = time[length(time) - 1]
if tnow < 46.6e-6
delete all
unset xtrtol
resume
end
rusage all > cal_usage.txt

* measurement window: 32 whole clocks from the 88th rising edge, well after ready at every corner
echo "ftone 160e3 t0 34.084375e-6 t1 46.584375e-6 rs 1e3 cin 0.5e-12" > cal_meta.txt
let s1p = v(xtop.xcore.s1p)
let s1n = v(xtop.xcore.s1n)
let s2p = v(xtop.xcore.s2p)
let s2n = v(xtop.xcore.s2n)
let idac1p = -@n.xtop.xcore.xdac.xm1sp.nsg13_lv_nmos[ids] - @n.xtop.xcore.xdac.xm1cp.nsg13_lv_pmos[ids]
let idac1n = -@n.xtop.xcore.xdac.xm1sn.nsg13_lv_nmos[ids] - @n.xtop.xcore.xdac.xm1cn.nsg13_lv_pmos[ids]
let idac2p = -@n.xtop.xcore.xdac.xm2sp.nsg13_lv_nmos[ids] - @n.xtop.xcore.xdac.xm2cp.nsg13_lv_pmos[ids]
let idac2n = -@n.xtop.xcore.xdac.xm2sn.nsg13_lv_nmos[ids] - @n.xtop.xcore.xdac.xm2cn.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata cal_wave.txt v(vdd) v(ready) v(clk) v(q) v(qb) v(ap) v(an) v(vip) v(vin) v(v1p) v(v1n) v(v2p) v(v2n)
+ s1p s1n s2p s2n idac1p idac1n idac2p idac2n
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xtop.rclk) v(xtop.cmp_cal) v(xtop.xrep.vop) v(xtop.xrep.von)
.endc
.end
