ota1_stb: OTA1 loop gain in the closed first integrator, double injection, int2 and the comparator as load
* benches/ota1_stb.py runs this deck: it supplies sdm_int1_open, a copy of sdm_int1 (schematic or extracted) whose
* OTA reaches vop and von through the extra ports aop and aon, and the parameter int1_drawn. Vx and Ix inject, Vb
* measures the current into the feedback side; T = (Tv*Ti - 1)/(Tv + Ti + 2), DM and CM.
Vdd vdd 0 {vdd}
Vm1 vdd vdd1 0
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
* first integrator, opened at the OTA outputs aop/aon
XO vip vin vop von s1p s1n v2p v2n code4 code3 code2 code1 code0 vcm ib1 en vdd1 0 aop aon sdm_int1_open
Vxp bp aop dc 0 ac 0
Vxn bn aon dc 0 ac 0
Ixp 0 bp dc 0 ac 0
Ixn 0 bn dc 0 ac 0
Vbp bp vop 0
Vbn bn von 0
* second integrator as load; its outputs drive int1's Rg (rgp = v2p, rgn = v2n) as in the core
XI2 vop von v2p v2n s2p s2n code4 code3 code2 code1 code0 vcm ib2 en vdd 0 sdm_int2
* the comparator as load, held in its reset phase (clk low) for the small-signal analysis. en stays high as in the
* loop: with en low the extracted bench found no operating point at ss_1v08_0c, code 31 (2026-12-21).
Vclk clk 0 0
XCMP v2p v2n clk en q qb vdd 0 sdm_cmp
* wire/load estimate: routing to the comparator and an allowance for its evaluation-phase input (20 fF a side)
Ccmpp v2p 0 20f
Ccmpn v2n 0 20f
* wire/load estimate, schematic only: MIM bottom plates of bank and Cc (about 1 % of 15.5 pF), which extraction
* of the drawn cell gives itself
Cw1p vop 0 {150f*(1-int1_drawn)}
Cw1n von 0 {150f*(1-int1_drawn)}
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
XREF2 vref en filt ib1r ib2r ibrr nb1r pb1r nb2r pb2r ncasr pcasr vcmr bias_okr vdd 0 sdm_ref
XREF vip vin ropr ronr s1pr s1nr rgr rgr code4 code3 code2 code1 code0 vcmr ib1r en vdd 0 sdm_int1
* 1 pA/V from every node to ground: on the extracted cell gmin and source stepping fail without it and every
* operating point at code 31 falls back to a slow transient one, also with the defined off states (CI run of
* 2026-12-21: more than 16 min of CPU a run); the node that needs it has not been found
.options rshunt=1e12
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
echo "op: out_cm = $&vcmo  sum_cm = $&vcms1  out_diff = $&vdo  ib = $&v(ib1)"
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
let aol = mag((ac1.v(aop)-ac1.v(aon))/(ac1.v(s1p)-ac1.v(s1n)))
let a0 = 20*log10(aol[0])
echo "dc_gain_db = $&a0"
echo "idd_ua = $idd_v"
echo "op_match_mv = $opm_v"
.endc
.end
