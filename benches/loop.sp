* loop: the whole modulator on transistors, start-up search first, then the bit-stream mean at a DC input
.param vin_fs=0
.param ts=390.625n
.param tclk0=100n
.include circuit/sdm_core.spice
.include circuit/sdm_top.spice
.model sdm_cal_logic d_cosim(simulation="$ROOT/build/cosim/sdm_cal_cosim.so")

Vdd vdd 0 {vdd}
* bench reference: 0.5 V through 100 Ohm of wiring and source impedance
Vref vrefs 0 0.5
Rvref vrefs vref 100
* DC input: differential vin_fs * 0.5 V about vdd/2, each side through the 1 kOhm source of the specification
Vinp ap 0 {vdd/2 + vin_fs*0.25}
Vinn an 0 {vdd/2 - vin_fs*0.25}
Rsp ap vip 1k
Rsn an vin 1k
* input pins: pad, ESD and wiring estimate
Cinp vip 0 0.5p
Cinn vin 0 0.5p
* clock: 2.56 MHz, 1 ns edges, 50 Ohm source; first rising edge at 100 ns
Vclk clks 0 pulse(0 {vdd} {tclk0} 1n 1n {ts/2-1n} {ts})
Rclk clks clk 50
* enable rises at 1 us (1 ns edge, 1 kOhm source); no override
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

* gear, tighter pivots and 1 fF on every node (a wiring estimate)
.options method=gear pivrel=1e-2 pivtol=1e-15 cshunt=1e-15
.control
save v(vdd) v(clk) v(ready) v(q) v(ap) v(an) i(vdd) v(v1p) v(v1n) v(v2p) v(v2n) v(code4) v(code3) v(code2) v(code1) v(code0)
* The search runs with trtol = 1 (forced by the XSPICE bridges) on the clock-edge grid, so that its decisions
* match the 5 ns deck. Once ready is high the replica is idle: the falling-edge grid is switched off and
* xtrtol = 7 takes over. The ready threshold sits above the bridges' undefined level (vdd/2) at every corner.
* A run that stops is not run again with other numerics, because signoff voids any run whose log holds an
* ngspice error (see doc/notes/timestep-too-small-at-clock-edges.md).
stop when v(ready) > 0.8
tran 5n 164.0625u 0 48.8n
let tnow = time[length(time) - 1]
if tnow < 164e-6
delete all
alter vgridf pwl = [ 0 0 1 0 ]
set xtrtol=7
resume
end
rusage all > loop_usage.txt
let vind = v(ap) - v(an)
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt v(clk) v(ready) v(q) vind i(vdd)
let vh = v(vdd)[0]/2
meas tran tready when v(ready)=$&vh rise=1
let tend = 164u
meas tran b4 find v(code4) at=$&tend
meas tran b3 find v(code3) at=$&tend
meas tran b2 find v(code2) at=$&tend
meas tran b1 find v(code1) at=$&tend
meas tran b0 find v(code0) at=$&tend
let code = 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
echo "code = $&code"
let tready_us = tready*1e6
echo "tready_us = $&tready_us"
* largest differential integrator outputs over the run (v1 <= 0.37 V and v2 <= 0.2 V planned)
let v1pk = vecmax(abs(v(v1p) - v(v1n)))
let v2pk = vecmax(abs(v(v2p) - v(v2n)))
echo "v1_peak_v = $&v1pk"
echo "v2_peak_v = $&v2pk"
.endc
.end
