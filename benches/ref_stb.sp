* ref_stb: loop gain of the sdm_ref V-to-I loop (amplifier -> pg -> MP0 -> x -> amplifier)
* Method (Blackman / current injection at x): instance A is closed; instance B is the same cell with its amplifier
* output pg held by a source at A's operating point, so its loop is open and its operating point is A's. The same
* AC current is injected into x of both. With Z_A = v(x)/i closed and Z_B open: T = Z_B/Z_A - 1 (exact, since
* shorting x kills the loop). Prints pm_deg, ugf_mhz, dc_gain_db, iref_ua.
Vdd vdd 0 {vdd}
* vref through a real source impedance (1 kOhm, bypassed as a reference buffer output would be)
Vref vrefs 0 0.5
Rvref vrefs vref 1k
Cvref vref 0 10p
Ven en 0 {vdd}
Vf filt 0 {vdd}
* OTA bias inputs: diode-connected PMOS of the OTA cells, estimated by a 0.4 V drop from vdd
Vib1 vdd ib1 0.4
Vib2 vdd ib2 0.4
* ibr is left open: with filt = 1 its sink is off and the cell holds it at vss
* DAC gate-line and vcm loads * wire/load estimate (sdm_dac gates ~25 pF on pb1, ~12 pF on nb1)
XA vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd 0 sdm_ref
Cl1 nb1 0 12p
Cl2 pb1 vdd 25p
Cl3 nb2 0 12p
Cl4 pb2 vdd 12p
Cl5 vcm 0 1p
Cl6 ncas 0 0.5p
Cl7 pcas vdd 0.5p
Cl8 bias_ok 0 10f
XB vref en filt ib1b ib2b ibrb nb1b pb1b nb2b pb2b ncasb pcasb vcmb okb vdd 0 sdm_ref
Vib1b vdd ib1b 0.4
Vib2b vdd ib2b 0.4
Cl1b nb1b 0 12p
Cl2b pb1b vdd 25p
Cl3b nb2b 0 12p
Cl4b pb2b vdd 12p
Cl5b vcmb 0 1p
Cl6b ncasb 0 0.5p
Cl7b pcasb vdd 0.5p
Cl8b okb 0 10f
* bench copy of Rref (same rppd geometry) to read Iref = v(x)/Rref
Vchk rchk 0 0.5
XRchk rchk 0 0 rppd w=1e-6 l=97.46e-6 b=1
* wire estimate on x
Cwx xa.x 0 20f
Cwxb xb.x 0 20f
Vhold xb.pg 0 0.5
Iinja 0 xa.x dc 0 ac 1
Iinjb 0 xb.x dc 0 ac 1
* more DC iterations: at ss_1v08_0c the operating point otherwise fails into a transient one
.options itl1=2000
.control
op
let pgop = v(xa.pg)
let xop = v(xa.x)
let iref = 1e6*xop*(-i(Vchk))/0.5
echo "iref_ua = $&iref"
echo "x_closed = $&xop"
alter Vhold dc = $&pgop
op
let xb_op = v(xb.x)
echo "x_open_check = $&xb_op"
ac dec 40 1 1e9
let t = v(xb.x)/v(xa.x) - 1
let tmag = abs(t)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
meas ac dcg find tdb at=1
let pm = 180 + phu
let ugfm = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
echo "dc_gain_db = $&dcg"
.endc
.end
