* cal: start-up search on transistors with the logic in d_cosim, then R*C of both main integrators at the found code
.param ts=390.625n
.param fm=1meg
.param tclk0=100n
.include circuit/sdm_core.spice
.include circuit/sdm_top.spice
.model sdm_cal_logic d_cosim(simulation="$ROOT/build/cosim/sdm_cal_cosim.so")

Vdd vdd 0 {vdd}
Vref vrefs 0 0.5
Rvref vrefs vref 100
Vinp ap 0 {vdd/2}
Vinn an 0 {vdd/2}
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

* MEASUREMENT INSTANCES
* One sdm_int1 and one sdm_int2 with their OTAs off share the loop's code bus. Each summing node is held at vcm,
* the input resistor sees a 0.1 V step and the bank a 10 mV, 1 MHz sine at the output. They are separate
* devices, so under mismatch they take their own draws. The ib pins go to vdd, where the off OTA parks them.
Vmcm mcm 0 {vdd/2}
Vmin1 m1in 0 {vdd/2 + 0.1}
Vh1 m1s 0 {vdd/2}
Vdrv1 m1drv 0 sin({vdd/2} 10m {fm})
Xm1 m1in mcm mcm m1drv m1s mcm mcm mcm code4 code3 code2 code1 code0 mcm vdd 0 vdd 0 sdm_int1
Vmin2 m2in 0 {vdd/2 + 0.1}
Vh2 m2s 0 {vdd/2}
Vdrv2 m2drv 0 sin({vdd/2} 10m {fm})
Xm2 m2in mcm mcm m2drv m2s mcm code4 code3 code2 code1 code0 mcm vdd 0 vdd 0 sdm_int2

* CLOCK-EDGE GRID
.include benches/edge_grid.sp

* MEASUREMENT GRID
* Breakpoints every 10 ns from 35.5 us keep the steps at 4 ns or less over the test sine, whatever the largest
* step elsewhere.
Vwin win 0 pulse(0 1 35.5u 10n 10n 0 20n)
Rwin win 0 1meg

* gear, tighter pivots and 1 fF on every node (a wiring estimate)
.options method=gear pivrel=1e-2 pivtol=1e-15 cshunt=1e-15
.control
save v(vdd) v(ready) v(clk) i(vh1) i(vh2) v(m1drv) v(m2drv) v(m1in) v(m2in) v(mcm)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xtop.rclk) v(xtop.cmp_cal) v(xtop.xrep.vop) v(xtop.xrep.von)

* The search runs with trtol = 1 (forced by the XSPICE bridges) on the clock-edge grid, so that its decisions
* match the 5 ns deck. Once ready is high the replica is idle: the falling-edge grid is switched off and
* xtrtol = 7 takes over, until trtol = 1 comes back for the measurement window. The ready threshold sits above
* the bridges' undefined level (vdd/2) at every corner. A run that stops is not run again with other numerics,
* because signoff voids any run whose log holds an ngspice error (see
* doc/notes/timestep-too-small-at-clock-edges.md).
stop when v(ready) > 0.8
tran 5n 40u 0 48.8n
let tnow = time[length(time) - 1]
if tnow < 35e-6
delete all
alter vgridf pwl = [ 0 0 1 0 ]
set xtrtol=7
stop when time > 35.5e-6
resume
end
let tnow = time[length(time) - 1]
if tnow < 40e-6
delete all
unset xtrtol
resume
end
rusage all > cal_usage.txt
* measurement window: the last 4 us (4 periods of fm), well after ready
echo "fm 1e6 t0 36e-6 t1 40e-6" > cal_meta.txt
let dv1 = v(m1in) - v(mcm)
let dv2 = v(m2in) - v(mcm)
set wr_singlescale
set wr_vecnames
wrdata cal_wave.txt v(vdd) v(ready) v(clk) i(vh1) i(vh2) v(m1drv) v(m2drv) dv1 dv2 v(code4) v(code3) v(code2) v(code1) v(code0) v(xtop.rclk) v(xtop.cmp_cal) v(xtop.xrep.vop) v(xtop.xrep.von)
.endc
.end
