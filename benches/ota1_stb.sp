ota1_stb: loop gain of OTA1 in the closed first integrator by double injection (Middlebrook), sdm_int2 as load
* The integrator is built from sdm_int1's own two parts (sdm_int1_ota, sdm_int1_fb) with the loop opened at the
* OTA outputs: series voltage sources Vxp/Vxn (voltage injection) and current sources Ixp/Ixn (current injection),
* with zero-volt sources Vbp/Vbn measuring the current into the feedback side. Four AC runs: differential-mode
* voltage, DM current, common-mode voltage, CM current. T = (Tv*Ti - 1)/(Tv + Ti + 2).
.param code=16
Vdd vdd 0 {vdd}
Vm1 vdd vdd1 0
* inputs at vcm through the 1 kOhm source resistors
Vsp sp 0 {vdd/2}
Rsp sp vip 1k
Vsn sn 0 {vdd/2}
Rsn sn vin 1k
* vcm as sdm_ref makes it: rppd divider (about 100 kOhm) with MIM decoupling; estimate
Vcmx vcmx 0 {vdd/2}
Rcmx vcmx vcm 100k
Ccmx vcm 0 10p
* bench bias until sdm_ref is instantiated
Ib1 ib1 0 2.5u
Ib2 ib2 0 2.5u
Ven en 0 {vdd}
Vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
* first integrator, opened at the OTA outputs aop/aon
XO s1p s1n aop aon vcms vcm ib1 en vdd1 0 sdm_int1_ota
Vxp bp aop dc 0 ac 0
Vxn bn aon dc 0 ac 0
Ixp 0 bp dc 0 ac 0
Ixn 0 bn dc 0 ac 0
Vbp bp vop 0
Vbn bn von 0
XF vip vin vop von s1p s1n v2p v2n code4 code3 code2 code1 code0 vcms vcm vdd1 0 sdm_int1_fb
* second integrator as load; its outputs drive int1's Rg (rgp = v2p, rgn = v2n) as in the core
XI2 vop von v2p v2n s2p s2n code4 code3 code2 code1 code0 vcm ib2 en vdd 0 sdm_int2
* the comparator as load, held in its reset phase (clk low) for the small-signal analysis
Vclk clk 0 0
XCMP v2p v2n clk q qb vdd 0 sdm_cmp
* wire/load estimate: routing to the comparator and an allowance for its evaluation-phase input (20 fF a side)
Ccmpp v2p 0 20f
Ccmpn v2n 0 20f
* wire/load estimate: MIM bottom plates of bank and Cc (about 1 % of 15.5 pF) plus wiring on int1's outputs
Cw1p vop 0 150f
Cw1n von 0 150f
* wire/load estimate: DAC1 cascode drains plus wiring on the summing nodes
Cs1p s1p 0 50f
Cs1n s1n 0 50f
* wire/load estimate: int2 bottom plates and wiring on its outputs, DAC2 drains on its summing nodes
Cw2p v2p 0 40f
Cw2n v2n 0 40f
Cs2p s2p 0 30f
Cs2n s2n 0 30f
* sdm_int1 itself, closed, beside the opened copy: op_match_mv compares the two operating points, which shows that
* the opened copy is wired as the cell is. Its resonator inputs sit at mid-supply (no current, as in the core at
* rest); it loads nothing that the loop sees.
Vrg rgr 0 {vdd/2}
Ib1r ib1r 0 2.5u
XREF vip vin ropr ronr s1pr s1nr rgr rgr code4 code3 code2 code1 code0 vcm ib1r en vdd 0 sdm_int1
.control
op
let idd = i(vm1)*1e6
let vcmo = (v(vop)+v(von))/2
let vcms1 = (v(s1p)+v(s1n))/2
let vdo = v(vop)-v(von)
let dcm = abs(v(vop)+v(von)-v(ropr)-v(ronr))/2
let dsm = abs(v(s1p)+v(s1n)-v(s1pr)-v(s1nr))/2
let opm = 1000*vecmax(dcm)
if dsm > dcm
  let opm = 1000*dsm
end
set idd_v = "$&idd"
set opm_v = "$&opm"
echo "op: out_cm = $&vcmo  sum_cm = $&vcms1  out_diff = $&vdo  x1 = $&v(xo.x1p) vcmc = $&v(xo.vcmc) tail = $&v(xo.tail) ib = $&v(ib1)"
* DM voltage injection
alter vxp acmag=0.5
alter vxn acmag=-0.5
ac dec 20 10 1e9
* DM current injection
alter vxp acmag=0
alter vxn acmag=0
alter ixp acmag=0.5
alter ixn acmag=-0.5
ac dec 20 10 1e9
* CM voltage injection
alter ixp acmag=0
alter ixn acmag=0
alter vxp acmag=0.5
alter vxn acmag=0.5
ac dec 20 10 1e9
* CM current injection
alter vxp acmag=0
alter vxn acmag=0
alter ixp acmag=0.5
alter ixn acmag=0.5
ac dec 20 10 1e9
let tvd = -(ac1.v(aop)-ac1.v(aon))/(ac1.v(bp)-ac1.v(bn))
let tid = (ac2.i(vxp)-ac2.i(vxn))/(ac2.i(vbp)-ac2.i(vbn))
let td = (tvd*tid-1)/(tvd+tid+2)
let tvc = -(ac3.v(aop)+ac3.v(aon))/(ac3.v(bp)+ac3.v(bn))
let tic = (ac4.i(vxp)+ac4.i(vxn))/(ac4.i(vbp)+ac4.i(vbn))
let tc = (tvc*tic-1)/(tvc+tic+2)
let tdm = mag(td)
let tdp = 180/pi*cph(td)
let tcm = mag(tc)
let tcp = 180/pi*cph(tc)
let aol = mag((ac1.v(aop)-ac1.v(aon))/(ac1.v(s1p)-ac1.v(s1n)))
meas ac fu when tdm=1 fall=last
meas ac phu find tdp at=fu
meas ac fc when tcm=1 fall=last
meas ac phc find tcp at=fc
let pm = 180+phu - 360*floor((180+phu+180)/360)
let cpm = 180+phc - 360*floor((180+phc+180)/360)
let ugf = fu/1e6
let a0 = 20*log10(aol[0])
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cpm"
echo "ugf_mhz = $&ugf"
echo "dc_gain_db = $&a0"
echo "idd_ua = $idd_v"
echo "op_match_mv = $opm_v"
.endc
.end
