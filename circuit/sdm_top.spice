* The logic runs in d_cosim from the library that `make cosim` builds; decks define its model, sdm_cal_logic.
* Its output bridges switch 0/vdd with the 100 ps edges of a small standard cell and drive inverters in the leaves.
.subckt sdm_top vip vin clk vref en ovr oc4 oc3 oc2 oc1 oc0 q qb ready code4 code3 code2 code1 code0
+ bias_ok filt v1p v1n v2p v2n vdd vss
Xcore vip vin clk q qb vref en filt code4 code3 code2 code1 code0 bias_ok vcm ibr v1p v1n v2p v2n vdd vss
+ sdm_core
Xrep vref vcm code4 code3 code2 code1 code0 rrst rint rclk cmp_cal ibr ren vdd vss sdm_rep
* logic inputs: [clk en bias_ok cmp_cal ovr oc4..oc0] -> din[9:0] (first node = most significant bit)
Ain [clk en bias_ok cmp_cal ovr oc4 oc3 oc2 oc1 oc0] [dclk den dbok dcmp dovr doc4 doc3 doc2 doc1 doc0]
+ sdm_top_adc
Alogic [dclk den dbok dcmp dovr doc4 doc3 doc2 doc1 doc0]
+ [dc4 dc3 dc2 dc1 dc0 dready dfilt drrst drint drclk dren] sdm_cal_logic
Aout [dc4 dc3 dc2 dc1 dc0 dready dfilt drrst drint drclk dren]
+ [code4 code3 code2 code1 code0 ready filt rrst rint rclk ren] sdm_top_dac
.model sdm_top_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model sdm_top_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
* wire-load estimates (schematic only): the code bus runs to three banks (~400 um)
Cw_c4 code4 vss 60f
Cw_c3 code3 vss 60f
Cw_c2 code2 vss 60f
Cw_c1 code1 vss 60f
Cw_c0 code0 vss 60f
.ends sdm_top
