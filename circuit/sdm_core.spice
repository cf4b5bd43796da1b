* Wire loads below stand for the routing of a core about 300 um x 300 um (0.2 fF/um on Metal2/3) until it is drawn.
.subckt sdm_core vip vin clk q qb vref en filt code4 code3 code2 code1 code0 bias_ok vcm ibr
+ v1p v1n v2p v2n vdd vss
Xint1 vip vin v1p v1n s1p s1n v2p v2n code4 code3 code2 code1 code0 vcm ib1 en vdd vss sdm_int1
Xint2 v1p v1n v2p v2n s2p s2n code4 code3 code2 code1 code0 vcm ib2 en vdd vss sdm_int2
Xcmp v2p v2n clk en q qb vdd vss sdm_cmp
Xdac q qb s1p s1n s2p s2n nb1 pb1 nb2 pb2 ncas pcas en vdd vss sdm_dac
Xref vref en filt ib1 ib2 ibr nb1 pb1 nb2 pb2 ncas pcas vcm bias_ok vdd vss sdm_ref
* wire-load estimates (schematic only): summing nodes run from the DAC to the integrators (~100 um each),
* integrator outputs to the next stage (~150 um), q/qb to the DAC switches (~100 um)
Cw_s1p s1p vss 20f
Cw_s1n s1n vss 20f
Cw_s2p s2p vss 20f
Cw_s2n s2n vss 20f
Cw_v1p v1p vss 30f
Cw_v1n v1n vss 30f
Cw_v2p v2p vss 30f
Cw_v2n v2n vss 30f
Cw_q q vss 20f
Cw_qb qb vss 20f
.ends sdm_core
