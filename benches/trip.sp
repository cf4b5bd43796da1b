* trip: bias_ok's supply trip, the supply swept slowly up and then down
.include circuit/sdm_core.spice

* SUPPLY: 0.85 V, then up to 1.1 V and back at 5 mV/us
Vdd vdd 0 pwl(0 0 10u 0.85 20u 0.85 70u 1.1 80u 1.1 130u 0.85)
Ren vdd en 1k
Vref vrefs 0 0.5
Rvref vrefs vref 100

* INPUT AT ZERO, CLOCK STOPPED, FILTERS BYPASSED AS IN THE LOGIC'S RESET
Rcp vdd ap 100k
Rcn ap 0 100k
Rsp ap vip 1k
Rsn ap vin 1k
Vclk clk 0 0
Rfilt filt 0 1k
Rc4 vdd code4 1k
Rc3 code3 0 1k
Rc2 code2 0 1k
Rc1 code1 0 1k
Rc0 code0 0 1k

* CORE AND THE REPLICA ON IBR, HELD IN RESET
Xcore vip vin clk q qb vref en filt code4 code3 code2 code1 code0 bias_ok vcm ibr v1p v1n v2p v2n vdd 0 sdm_core
Xrep vref vcm code4 code3 code2 code1 code0 en 0 0 cmp_cal ibr en vdd 0 sdm_rep

.options method=gear reltol=1e-4
.control
save v(vdd) v(xcore.xref.supok) v(bias_ok)
tran 20n 130u 0 50n
meas tran tup when v(xcore.xref.supok)=0.45 rise=1 td=20u
meas tran tdown when v(xcore.xref.supok)=0.45 fall=1 td=80u
meas tran vup find v(vdd) at=tup
meas tran vdown find v(vdd) at=tdown
let hyst = 1000 * (vup - vdown)
echo "up_v = $&vup"
echo "down_v = $&vdown"
echo "hyst_mv = $&hyst"
.endc
.end
