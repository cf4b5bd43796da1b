* noise1: input-referred noise of the first integrator, 20 Hz to 20 kHz (.noise: an estimate, since ngspice
* has no periodic noise analysis and the loop is clocked)
* Circuit: sdm_int1 with its input resistors and Rg, loaded by sdm_int2 (itself loaded by the comparator), the
* real sdm_dac biased by the real sdm_ref (filters closed: filt = 1, as after calibration), the replica off.
* Static DAC state: q high, qb low, so DAC1's whole NMOS tail is steered to s1p as in operation and its noise
* is differential; the DAC current is balanced by a DC input of +full scale (0.5 V across the source resistors,
* Rref = (Rin+Rs)/2 makes the currents equal). The DC point is closed by bench-only elements (1 TH in series
* with 100 kOhm from each output to the opposite summing node), open above 0.1 Hz.
* Rg's far ends sit at vcm, not at int2's outputs: in the modulator the loop holds v2 at the quantizer, and the
* second integrator's noise reaches the input divided by the first's gain; left open here, the resonator path
* would carry int2's noise at its open-loop noise gain (about 1:1 to the input), which the loop never shows.
* Prints: vn_uvrms, OTA1's output common mode and differential output at the operating point, and each block's
* and the DAC1 tail's share of the noise (post script benches/noise_post.py).
.param code=16
Vdd vdd 0 {vdd}
Vref vrefs 0 0.5
Rvref vrefs vref 100
Ven en 0 {vdd}
Vfilt filt 0 {vdd}
Vq q 0 {vdd}
Vqb qb 0 0
Vclk clk 0 0
Vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
* differential input: one source between the two source-resistor ends, so inoise is referred to v(ap) - v(an)
Vcmi an 0 {vdd/2 - 0.25}
Vd ap an dc 0.5 ac 1
Rsp ap vip 1k
Rsn an vin 1k
Xint1 vip vin v1p v1n s1p s1n vcm vcm code4 code3 code2 code1 code0 vcm ib1 en vdd 0 sdm_int1
Xint2 v1p v1n v2p v2n s2p s2n code4 code3 code2 code1 code0 vcm ib2 en vdd 0 sdm_int2
* the comparator as int2's load in its reset phase; en low gives its latch a single state
Xcmp v2p v2n clk 0 cq cqb vdd 0 sdm_cmp
Xdac q qb s1p s1n s2p s2n nb1 pb1 nb2 pb2 ncas pcas en vdd 0 sdm_dac
Xref vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd 0 sdm_ref
Xrep vref vcm code4 code3 code2 code1 code0 0 0 0 cmp_cal ibr 0 vdd 0 sdm_rep
* wire-load estimates as in circuit/sdm_core.spice
Cw_s1p s1p 0 20f
Cw_s1n s1n 0 20f
Cw_v1p v1p 0 30f
Cw_v1n v1n 0 30f
* bench-only DC closure, open above 0.1 Hz
Lc1p v1n xc1p 1T
Rc1p xc1p s1p 100k
Lc1n v1p xc1n 1T
Rc1n xc1n s1n 100k
Lc2p v2n xc2p 1T
Rc2p xc2p s2p 100k
Lc2n v2p xc2n 1T
Rc2n xc2n s2n 100k
.control
op
let v1cm = (v(v1p) + v(v1n)) / 2
let v1d_mv = (v(v1p) - v(v1n)) * 1000
let v2d_mv = (v(v2p) - v(v2n)) * 1000
let s1cm = (v(s1p) + v(s1n)) / 2
echo "ota1_out_cm_v = $&v1cm"
echo "ota1_out_diff_mv = $&v1d_mv"
echo "ota2_out_diff_mv = $&v2d_mv"
echo "sum_node_cm_v = $&s1cm"
noise v(v1p,v1n) vd dec 20 20 20k 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
setplot noise2
print inoise_total onoise_total
.endc
.end
