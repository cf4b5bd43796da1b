// One-vector wrapper of sdm_cal for ngspice's d_cosim, whose generated wrapper reorders named ports.
// d_cosim puts the first node of a list on the most significant bit: din = [clk en bias_ok cmp_cal ovr oc4..oc0],
// dout = [c4..c0 ready filt rep_rst rep_int rep_cmpclk rep_en].
`timescale 1ns / 1ps

module sdm_cal_cosim (
    input  [9:0]  din,
    output [10:0] dout
);
  sdm_cal u_cal (
      .clk       (din[9]),
      .en        (din[8]),
      .bias_ok   (din[7]),
      .cmp_cal   (din[6]),
      .ovr       (din[5]),
      .ovr_code  (din[4:0]),
      .code      (dout[10:6]),
      .ready     (dout[5]),
      .filt      (dout[4]),
      .rep_rst   (dout[3]),
      .rep_int   (dout[2]),
      .rep_cmpclk(dout[1]),
      .rep_en    (dout[0])
  );
endmodule
