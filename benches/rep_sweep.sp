rep_sweep: the replica comparator's decision against the held output, swept +/-10 mV about its trip point
* sdm_rep biased by sdm_ref in the search state (filt = 0), one search step as in rep_trip: reset, a window of
* three clocks plus dtw, hold, decision. Run 0 reads the held output at the nominal window; dtw then puts the held
* output near zero (a second run measures the slope) and eleven runs step it by about 2 mV over +/-10 mV; three
* more halve the step at the change.
* trip_mv, the held output at which the decision changes, is printed only if it changes exactly once.
.param code = 16
.param tck = 390.625n
.param tr = 100p
.param dtw = 0
Vdd vdd 0 {vdd}
Vref vref0 0 0.5
Rrefs vref0 vref 10
Ven en 0 {vdd}
Vfilt filt 0 0
XREF vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd 0 sdm_ref
Vib1 vdd ib1 0.4
Vib2 vdd ib2 0.4
Vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}

* step A: rst 0-2T, int 2T-5T, hold; step B: rst 6T-7T, int 7T-(10T+dtw), decision half a clock later
Vrst rst 0 PWL(0 {vdd} {2*tck} {vdd} {2*tck+tr} 0 {6*tck} 0 {6*tck+tr} {vdd} {7*tck} {vdd} {7*tck+tr} 0)
Vint int 0 PWL(0 0 {2*tck} 0 {2*tck+tr} {vdd} {5*tck} {vdd} {5*tck+tr} 0 {7*tck} 0 {7*tck+tr} {vdd}
+ {10*tck+dtw} {vdd} {10*tck+dtw+tr} 0)
Vck cmpclk 0 PWL(0 0 {5.5*tck} 0 {5.5*tck+tr} {vdd} {6*tck} {vdd} {6*tck+tr} 0 {10.5*tck+dtw} 0
+ {10.5*tck+dtw+tr} {vdd} {11*tck+dtw} {vdd} {11*tck+dtw+tr} 0)
XREP vref vcm code4 code3 code2 code1 code0 rst int cmpclk cmp_cal ibr en vdd 0 sdm_rep

* wire/load estimates as in rep_trip
Ccal cmp_cal 0 10f
Cbop XREP.vop 0 130f
Cbon XREP.von 0 130f
Cwsp XREP.sp 0 20f
Cwsn XREP.sn 0 20f

.options method=gear reltol=1e-4
.control
save v(XREP.vop) v(XREP.von) v(cmp_cal) v(vdd)
let tck = 390.625e-9
let held_v = vector(13)
let dec = vector(13)
let dtw_s = vector(13)
* volts of held output per second of window: vcal over the design R*C at first, then measured
let k = vector(2)
let k[0] = 0.5/1.25e-6
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12
  if $i eq 1
    let dtw_s[1] = -held_v[0]/k[0]
    if abs(dtw_s[1]) < 5e-9
      let dtw_s[1] = 5e-9
    end
  end
  if $i eq 2
    let k[0] = (held_v[1] - held_v[0])/dtw_s[1]
  end
  if $i > 1
    let dtw_s[$i] = dtw_s[1] - held_v[1]/k[0] + ($i - 7)*2e-3/k[0]
  end
  let dt = dtw_s[$i]
  alterparam dtw = $&dt
  reset
  tran 0.2n 4700n 0 1n
  let vd = v(XREP.vop) - v(XREP.von)
  let th = 10.5*tck + dt - 2e-9
  let tc = 10.5*tck + dt + 150e-9
  meas tran hv find vd at=$&th
  meas tran cv find v(cmp_cal) at=$&tc
  meas tran vv find v(vdd) at=100e-9
  let held_v[$i] = hv
  let dec[$i] = cv/vv gt 0.5
  destroy all
end
let changes = 0
let trip = 0
let jlo = 0
let jhi = 0
let lo = 1
let hi = -1
foreach i 3 4 5 6 7 8 9 10 11 12
  let j = $i - 1
  if dec[$i] ne dec[j]
    let changes = changes + 1
    let jlo = j
    let jhi = $i
  end
end
foreach i 2 3 4 5 6 7 8 9 10 11 12
  if held_v[$i] lt lo
    let lo = held_v[$i]
  end
  if held_v[$i] gt hi
    let hi = held_v[$i]
  end
end
* halve the bracket three times; br holds dtw and held output at its low and high ends
let br = vector(4)
if changes eq 1
  let br[0] = dtw_s[jlo]
  let br[1] = dtw_s[jhi]
  let br[2] = held_v[jlo]
  let br[3] = held_v[jhi]
  let c_lo = dec[jlo]
  foreach n 1 2 3
    let dt = (br[0] + br[1])/2
    alterparam dtw = $&dt
    reset
    tran 0.2n 4700n 0 1n
    let vd = v(XREP.vop) - v(XREP.von)
    let th = 10.5*tck + dt - 2e-9
    let tc = 10.5*tck + dt + 150e-9
    meas tran hv find vd at=$&th
    meas tran cv find v(cmp_cal) at=$&tc
    meas tran vv find v(vdd) at=100e-9
    if (cv/vv gt 0.5) eq c_lo
      let br[0] = dt
      let br[2] = hv
    else
      let br[1] = dt
      let br[3] = hv
    end
    destroy all
  end
  let trip = (br[2] + br[3])/2
end
let held0 = held_v[0]
let held0_mv = 1000*held0
let lo_mv = 1000*lo
let hi_mv = 1000*hi
echo "held0_mv = $&held0_mv"
echo "swept_from_mv = $&lo_mv"
echo "swept_to_mv = $&hi_mv"
echo "changes = $&changes"
if changes eq 1
  let trip_mv = 1000*trip
  echo "trip_mv = $&trip_mv"
end
.endc
.end
