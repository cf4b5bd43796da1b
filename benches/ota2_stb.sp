ota2_stb: OTA2 loop gain in the closed second integrator, double injection, the comparator and int1's Rg as load
* The loop is opened at the OTA outputs between sdm_int2's own two parts (sdm_int2_ota, sdm_int2_fb): Vx and Ix
* inject, Vb measures the current into the feedback side; T = (Tv*Ti - 1)/(Tv + Ti + 2), DM and CM.
.param code=16
Vdd vdd 0 {vdd}
Vm2 vdd vdd2 0
* inputs at vcm through the 1 kOhm source resistors
Vsp sp 0 {vdd/2}
Rsp sp vip 1k
Vsn sn 0 {vdd/2}
Rsn sn vin 1k
* bias and vcm from the real reference at the corner, filters closed as after calibration
Vref vrefs 0 0.5
Rvref vrefs vref 100
Vfilt filt 0 {vdd}
XREF1 vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd 0 sdm_ref
Ven en 0 {vdd}
Vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
* first integrator, closed, drives the second; its Rg takes the second's outputs (rgp = vop, rgn = von) as in the core
XI1 vip vin v1p v1n s1p s1n vop von code4 code3 code2 code1 code0 vcm ib1 en vdd 0 sdm_int1
* second integrator, opened at the OTA outputs aop/aon
XO s2p s2n aop aon vcms vcm ib2 en vdd2 0 sdm_int2_ota
Vxp bp aop dc 0 ac 0
Vxn bn aon dc 0 ac 0
Ixp 0 bp dc 0 ac 0
Ixn 0 bn dc 0 ac 0
Vbp bp vop 0
Vbn bn von 0
XF v1p v1n vop von s2p s2n code4 code3 code2 code1 code0 vcms vcm vdd2 0 sdm_int2_fb
* the comparator as load, held in its reset phase for the small-signal analysis: clk low, and en low so that its
* latch has a single state (the inputs see the same reset-phase load either way)
Vclk clk 0 0
XCMP vop von clk 0 q qb vdd 0 sdm_cmp
* wire/load estimate: routing to the comparator and an allowance for its evaluation-phase input (20 fF a side)
Ccmpp vop 0 20f
Ccmpn von 0 20f
* wire/load estimate: int2 MIM bottom plates (about 1 % of 3.9 pF) and wiring on its outputs
Cw2p vop 0 40f
Cw2n von 0 40f
* wire/load estimate: DAC2 cascode drains plus wiring on the summing nodes
Cs2p s2p 0 30f
Cs2n s2n 0 30f
* wire/load estimate: int1's outputs and summing nodes, as in ota1_stb
Cw1p v1p 0 150f
Cw1n v1n 0 150f
Cs1p s1p 0 50f
Cs1n s1n 0 50f
* sdm_int2 itself, closed, beside the opened copy: op_match_mv compares the two operating points, which shows that
* the opened copy is wired as the cell is. It hangs on int1's outputs too; it loads nothing that this loop sees.
XREF2 vref en filt ib1r ib2r ibrr nb1r pb1r nb2r pb2r ncasr pcasr vcmr bias_okr vdd 0 sdm_ref
XREF v1p v1n ropr ronr s2pr s2nr code4 code3 code2 code1 code0 vcmr ib2r en vdd 0 sdm_int2
* 1 pA/V from every node to ground: without it the operating point at code 31 fails even through the transient
* fallback at ss_1v08_0c (CI run of 2026-12-21); the node that needs it has not been found
.options rshunt=1e12
.control
op
let idd = i(vm2)*1e6
let vcmo = (v(vop)+v(von))/2
let vcms1 = (v(s2p)+v(s2n))/2
let vdo = v(vop)-v(von)
let dcm = abs(v(vop)+v(von)-v(ropr)-v(ronr))/2
let dsm = abs(v(s2p)+v(s2n)-v(s2pr)-v(s2nr))/2
let opm = 1000*vecmax(dcm)
if dsm > dcm
  let opm = 1000*dsm
end
set idd_v = "$&idd"
set opm_v = "$&opm"
echo "op: out_cm = $&vcmo  sum_cm = $&vcms1  out_diff = $&vdo  x1 = $&v(xo.x1p) vcmc = $&v(xo.vcmc) tail = $&v(xo.tail) ib = $&v(ib2)"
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
let dm_mag = mag(td)
let dm_ph = 180/pi*cph(td)
let cm_mag = mag(tc)
let cm_ph = 180/pi*cph(tc)
set wr_singlescale
set wr_vecnames
wrdata stb_gain.txt dm_mag dm_ph cm_mag cm_ph
let aol = mag((ac1.v(aop)-ac1.v(aon))/(ac1.v(s2p)-ac1.v(s2n)))
let a0 = 20*log10(aol[0])
echo "dc_gain_db = $&a0"
echo "idd_ua = $idd_v"
echo "op_match_mv = $opm_v"
.endc
.end
