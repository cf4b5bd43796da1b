rep_trip: replica RC integrator (sdm_rep) through two rst/int/hold search steps at one code
* Block bench of sdm_rep alone. Step A (from power-up, reset 2 clocks) puts the cell in the state a previous
* step leaves; step B (1 clock reset, 3 clocks window, 1 clock hold) is measured: the held differential output
* just before cmpclk rises, the comparator's latched decision, and en = 0 afterwards for the off current.
* Figures: held_mv, vop_v, von_v, cmp_cal, rail_margin_v (held outputs to either rail, at the decision),
* swing_margin_v (outputs to either rail at the start of the window, their widest point), vth_mv (ladder),
* tau_us = vcal*Tw/(held + vth), the replica's effective time constant with the ladder's vth; tau_trip_us, the same
* with the nominal vth = vcal*Tw/T1*(1 - 1/124): the time constant that the decision compares with T1 (the ladder
* is set below nominal to absorb the summing-node parasitic and the OTA's finite gain, see sdm_rep);
* ion_ua, the cell's supply current in the window; ibr_v, the bias port's voltage (the sink's compliance);
* ioff_ua with en = 0.
.param code = 16
.param tck = 390.625n
.param tr = 100p
Vdd vdd 0 {vdd}
* bench reference: 0.5 V through 10 Ohm (the cell draws about 5 uA from vref)
Vref vref0 0 0.5
Rrefs vref0 vref 10
* bench bias until sdm_ref is instantiated: vcm = vdd/2 from a high-impedance source with decoupling,
* and a 2.5 uA NMOS mirror sink on ibr, on its own supply so that the cell's current is read alone
Vcm0 vcm0 0 {vdd/2}
Rcm0 vcm0 vcm 50k
Ccm0 vcm 0 10p
Vbb vbb 0 {vdd}
Ibb vbb nsk 2.5u
XSK1 nsk nsk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XSK2 ibr nsk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* bank code bits from .param code
Vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
* logic pins, 100 ps edges: step A rst 0-2T, int 2T-5T, hold 5T-6T; step B rst 6T-7T, int 7T-10T, hold 10T-11T;
* cmpclk rises mid-hold (falling clock edge) at 5.5T and 10.5T, falls at the next rising edge; en falls at 11.5T
Vrst rst 0 PWL(0 {vdd} {2*tck} {vdd} {2*tck+tr} 0 {6*tck} 0 {6*tck+tr} {vdd} {7*tck} {vdd} {7*tck+tr} 0)
Vint int 0 PWL(0 0 {2*tck} 0 {2*tck+tr} {vdd} {5*tck} {vdd} {5*tck+tr} 0 {7*tck} 0 {7*tck+tr} {vdd}
+ {10*tck} {vdd} {10*tck+tr} 0)
Vck cmpclk 0 PWL(0 0 {5.5*tck} 0 {5.5*tck+tr} {vdd} {6*tck} {vdd} {6*tck+tr} 0 {10.5*tck} 0 {10.5*tck+tr} {vdd}
+ {11*tck} {vdd} {11*tck+tr} 0)
Ven en 0 PWL(0 {vdd} {11.5*tck} {vdd} {11.5*tck+tr} 0)
XREP vref vcm code4 code3 code2 code1 code0 rst int cmpclk cmp_cal ibr en vdd 0 sdm_rep
* wire/load estimate: the logic's input on cmp_cal; MIM bottom plates of the Cr bank (about 3 % of 3.9 pF) and
* wiring on each output; wiring on each summing node
Ccal cmp_cal 0 10f
Cbop XREP.vop 0 130f
Cbon XREP.von 0 130f
Cwsp XREP.sp 0 20f
Cwsn XREP.sn 0 20f
.options method=gear reltol=1e-4
.control
save v(ibr) v(XREP.XNET.lvm) v(XREP.gp) v(XREP.gn) v(vdd) v(XREP.vop) v(XREP.von) v(cmp_cal) v(XREP.XNET.lvn) v(XREP.XNET.lvp) v(vref) i(Vdd) v(XREP.sp) v(XREP.sn) v(int) v(rst) v(cmpclk)
tran 0.2n 5000n 0 1n
let tck = 390.625e-9
let vd = v(XREP.vop) - v(XREP.von)
meas tran vddv find v(vdd) at=100e-9
meas tran held find vd at=4100e-9
meas tran vop_v find v(XREP.vop) at=4100e-9
meas tran von_v find v(XREP.von) at=4100e-9
meas tran cal find v(cmp_cal) at=4290e-9
meas tran vthm find v(XREP.XNET.lvn) at=2700e-9
meas tran vthl find v(XREP.XNET.lvp) at=2700e-9
meas tran vcal find v(vref) at=3000e-9
meas tran vopmin min v(XREP.vop) from=2740e-9 to=3900e-9
meas tran vonmax max v(XREP.von) from=2740e-9 to=3900e-9
meas tran ioff avg i(Vdd) from=4800e-9 to=5000e-9
meas tran ion avg i(Vdd) from=2930e-9 to=3710e-9
meas tran vibr find v(ibr) at=3000e-9
let held_mv = held*1000
let vth = vthm - vthl
let vth_mv = vth*1000
let cmpv = cal/vddv gt 0.5
let m1 = vop_v
let m2 = vddv - vop_v
let m12 = m1*(m1 lt m2) + m2*(m1 ge m2)
let m3 = von_v
let m4 = vddv - von_v
let m34 = m3*(m3 lt m4) + m4*(m3 ge m4)
let rail_margin_v = m12*(m12 lt m34) + m34*(m12 ge m34)
let s1 = vopmin
let s2 = vddv - vonmax
let swing_margin_v = s1*(s1 lt s2) + s2*(s1 ge s2)
let tau_us = vcal*3*tck/(held + vth)*1e6
let vthn = vcal*3*390.625e-9/1.25e-6*(1 - 1/124)
let tau_trip_us = vcal*3*tck/(held + vthn)*1e6
let ioff_ua = abs(ioff)*1e6
let ion_ua = abs(ion)*1e6
echo "held_mv = $&held_mv"
echo "vop_v = $&vop_v"
echo "von_v = $&von_v"
echo "cmp_cal = $&cmpv"
echo "rail_margin_v = $&rail_margin_v"
echo "swing_margin_v = $&swing_margin_v"
echo "vth_mv = $&vth_mv"
echo "tau_us = $&tau_us"
echo "tau_trip_us = $&tau_trip_us"
echo "ioff_ua = $&ioff_ua"
echo "ion_ua = $&ion_ua"
echo "ibr_v = $&vibr"
.endc
.end
