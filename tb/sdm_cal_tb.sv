// Self-checking bench of sdm_cal around a behavioural replica; prints failures = N at its end.
`timescale 1ns / 1ps

module sdm_cal_tb;
  localparam real TS = 390.625;

  logic clk, en, bias_ok, ovr;
  logic [4:0] ovr_code;
  logic cmp_cal;
  logic [4:0] code;
  logic ready, filt, rep_rst, rep_int, rep_cmpclk, rep_en;
  real k_spread = 1.0;
  int failures = 0;
  int n_cmpclk, n_int, n_rst;

  sdm_cal dut (.*);

  always #(TS / 2) clk = ~clk;

  // Replica R*C at code c in units of T1, k the corner's spread. Its held output is above zero (RC still short)
  // while RC < 1 + 1/124, the threshold sitting half an LSB low; the expected code is the largest such c.
  function automatic real rc_of(input int c, input real k);
    return k * (0.742 + c / 62.0);
  endfunction

  function automatic int expected_code(input real k);
    int best = 0;
    for (int c = 0; c < 32; c++) if (rc_of(c, k) < 1.0 + 1.0 / 124.0) best = c;
    return best;
  endfunction

  // behavioural replica: decides on rep_cmpclk's rising edge from the code then on the bus
  always @(posedge rep_cmpclk) cmp_cal <= (rc_of(int'(code), k_spread) < 1.0 + 1.0 / 124.0);

  always @(posedge clk) begin
    if (rep_int) n_int <= n_int + 1;
    if (rep_rst) n_rst <= n_rst + 1;
  end
  always @(posedge rep_cmpclk) n_cmpclk <= n_cmpclk + 1;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  task automatic power_on();
    en = 1'b0;
    bias_ok = 1'b0;
    repeat (3) @(negedge clk);
    check(ready == 1'b0 && code == 5'b10000 && rep_en == 1'b0, "outputs in reset");
    en = 1'b1;
    @(negedge clk);
    bias_ok = 1'b1;
  endtask

  // Run one search and count the clocks until ready.
  task automatic search(input real k);
    int clocks = 0;
    k_spread = k;
    n_cmpclk = 0;
    n_int = 0;
    n_rst = 0;
    power_on();
    while (!ready && clocks < 100) begin
      @(posedge clk);
      #1;
      clocks++;
      check(filt == ready, "filt follows ready");
      if (!ready) check(rep_en == 1'b1 || clocks <= 2, "replica on during the search");
    end
    check(ready == 1'b1, $sformatf("ready within 100 clocks (k = %f)", k));
    check(clocks == 2 + 16 + 25, $sformatf("ready after %0d clocks, 43 planned", clocks));
    check(code == 5'(expected_code(k)), $sformatf("k = %f: code %0d, expected %0d", k, code, expected_code(k)));
    check(n_cmpclk == 5 && n_int == 15 && n_rst == 5,
          $sformatf("sequence: %0d decisions, %0d integrate and %0d reset clocks", n_cmpclk, n_int, n_rst));
    check(rep_en == 1'b0 && filt == 1'b1, "replica off and filters on at ready");
    repeat (5) @(posedge clk);
    #1 check(code == 5'(expected_code(k)) && ready, "code holds after ready");
  endtask

  initial begin
    clk = 1'b0;
    en = 1'b0;
    bias_ok = 1'b0;
    ovr = 1'b0;
    ovr_code = 5'd0;
    cmp_cal = 1'b0;
  end

  initial begin
    #1;
    for (int i = 0; i <= 40; i++) search(0.78 + 0.013 * i);

    // override: ovr_code after the wait, no search
    ovr = 1'b1;
    ovr_code = 5'd7;
    n_int = 0;
    power_on();
    repeat (2 + 16 + 2) @(posedge clk);
    #1 check(ready && code == 5'd7 && n_int == 0, "override takes ovr_code and skips the search");

    // the override is loaded once: releasing ovr or moving oc after ready leaves the code
    ovr = 1'b0;
    repeat (2) @(posedge clk);
    #1 check(ready && code == 5'd7, "ovr released after ready: code unchanged");
    for (int k = 0; k < 5; k++) begin
      ovr_code = ovr_code ^ (5'd1 << k);
      @(posedge clk);
      #1 check(ready && code == 5'd7, $sformatf("oc%0d toggled after ready: code unchanged", k));
    end
    ovr = 1'b1;
    ovr_code = 5'd25;
    repeat (2) @(posedge clk);
    #1 check(ready && code == 5'd7, "ovr raised again after ready: code unchanged");
    ovr = 1'b0;

    // after a search, ovr and oc raised late move nothing
    search(1.0);
    ovr = 1'b1;
    ovr_code = 5'd3;
    repeat (2) @(posedge clk);
    #1 check(ready && code == 5'(expected_code(1.0)), "ovr and oc after a search: code unchanged");
    ovr_code = 5'd28;
    @(posedge clk);
    #1 check(ready && code == 5'(expected_code(1.0)), "oc toggled after a search: code unchanged");
    ovr = 1'b0;
    ovr_code = 5'd0;

    // en falling in the middle of a search returns to reset at once
    k_spread = 1.1;
    power_on();
    repeat (2 + 16 + 7) @(posedge clk);
    #1 en = 1'b0;
    #1 check(!ready && code == 5'b10000 && !rep_int && !rep_rst, "en low resets at once");

    // bias_ok falling likewise
    power_on();
    repeat (2 + 16 + 12) @(posedge clk);
    #1 bias_ok = 1'b0;
    #1 check(!ready && code == 5'b10000 && !rep_en, "bias_ok low resets at once");

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
