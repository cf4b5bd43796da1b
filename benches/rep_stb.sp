rep_stb: OTAr loop gain in the closed replica integrator, double injection, DM and CM
* The replica is built from its own parts with the loop opened at the two OTA outputs, in the hold phase of a
* search step with the comparator as load. The 1e12 H inductors are bench-only DC feedback: they put the summing
* nodes at vref/2 as in a search step and are open above a few mHz; the sweep starts at 100 Hz.
.param code = 0
.param dv = 1
.param di = 0
.param sdir = -1
Vdd vdd 0 {vdd}
Vref vref0 0 0.5
Rrefs vref0 vref 10
* bias and vcm from the real reference at the corner, filters bypassed as during the search (ibr sink on)
Vfilt filt 0 0
XREF vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd 0 sdm_ref
Vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vrst rst 0 0
Vint int 0 0
Vck cmpclk 0 0
Ven en 0 {vdd}
XCTL rst int cmpclk en code4 code3 code2 code1 code0 rstl rstb s1on s1onb intd intdb s5on s5onb ckg enl enb
+ c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd 0 sdm_rep_ctl
XOTA gp gn oap oan vcms vcm ibr enl enb vdd 0 sdm_rep_ota
XNET vref sp sn gp gn vop von vcms rstl rstb s1on s1onb intd intdb s5on s5onb enl enb
+ c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd 0 sdm_rep_net
XCMP vop von ckg cmp_cal enb vdd 0 sdm_rep_cmp
Ccal cmp_cal 0 10f
* the cell itself, held off (en = 0, inputs low, ibr open): the deck names sdm_rep so that its file, which
* carries the parts above, is supplied; it draws only leakage and touches no net of the loop
XOFF 0 0 0 0 0 0 0 0 0 0 xoff_cal xoff_ibr 0 vdd 0 sdm_rep
* wire/load estimate: Cr bottom plates and wiring on the outputs, wiring on the summing nodes
Cbop vop 0 130f
Cbon von 0 130f
Cwsp sp 0 20f
Cwsn sn 0 20f
* loop break (a = OTA output, b = network)
Vip vop oap dc 0 ac {dv}
Vin von oan dc 0 ac {dv*sdir}
Iip 0 vop dc 0 ac {di}
Iin 0 von dc 0 ac {di*sdir}
* bench-only DC feedback (open in the sweep): sp to von - (vdd/2 - 0.25 V), sn to vop - (vdd/2 - 0.25 V)
Efp efp 0 von 0 1
Vsp efp efp2 {vdd/2-0.25}
Lfp efp2 sp 1e12
Efn efn 0 vop 0 1
Vsn efn efn2 {vdd/2-0.25}
Lfn efn2 sn 1e12
.control
save v(vop) v(von) v(oap) v(oan) i(Vip) i(Vin) v(sp) v(sn) v(efp2)
op
let vop0 = v(vop)
let von0 = v(von)
let vsp0 = v(sp)
echo "op_vop = $&vop0"
echo "op_von = $&von0"
echo "op_sp = $&vsp0"
* the summing nodes must sit where the DC feedback puts them, or the operating point is not this circuit's
let op_err_mv = 1000*abs(v(sp) - v(efp2))
echo "op_err_mv = $&op_err_mv"
set op_ok = 0
if op_err_mv < 1
  set op_ok = 1
end
* DM: voltage injection, then current injection
alterparam dv = 1
alterparam di = 0
alterparam sdir = -1
reset
ac dec 40 100 3e9
let tvd = -(v(oap) - v(oan))/(v(vop) - v(von))
alterparam dv = 0
alterparam di = 1
reset
ac dec 40 100 3e9
let iabd = -(ac2.i(Vip) - ac2.i(Vin))/2
let tid = -iabd/(iabd + 1)
let td = (ac1.tvd*tid - 1)/(ac1.tvd + tid + 2)
* CM
alterparam dv = 1
alterparam di = 0
alterparam sdir = 1
reset
ac dec 40 100 3e9
let tvc = -(v(oap) + v(oan))/(v(vop) + v(von))
alterparam dv = 0
alterparam di = 1
reset
ac dec 40 100 3e9
let iabc = -(ac4.i(Vip) + ac4.i(Vin))/2
let tic = -iabc/(iabc + 1)
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
setplot ac4
let dm_mag = mag(ac2.td)
let dm_ph = 180/pi*cph(ac2.td)
let cm_mag = mag(tc)
let cm_ph = 180/pi*cph(tc)
set wr_singlescale
set wr_vecnames
if $op_ok > 0
  wrdata stb_gain.txt dm_mag dm_ph cm_mag cm_ph
end
meas ac g0 find dm_mag at = 100
let g0_db = 20*log10(g0)
echo "dc_gain_db = $&g0_db"
.endc
.end
