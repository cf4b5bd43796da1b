// Reset test of sdm_cal in Icarus: every output sampled at every clock edge counts once if it holds X or Z.
`timescale 1ns / 1ps

module sdm_cal_reset_tb;
  localparam real TS = 390.625;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic bias_ok = 1'b0;
  logic ovr = 1'b0;
  logic [4:0] ovr_code = 5'd0;
  logic cmp_cal = 1'b0;
  logic [4:0] code;
  logic ready, filt, rep_rst, rep_int, rep_cmpclk, rep_en;
  int x_outputs = 0;
  int seed = 7;
  bit sampling = 1'b0;

  sdm_cal dut (.*);

  always #(TS / 2) clk = ~clk;

  always @(posedge rep_cmpclk) cmp_cal <= $random(seed);

  task automatic sample(input string where);
    // reduction XOR is X when any bit is X or Z (Icarus 13's $isunknown misreads concatenations)
    if ((^{code, ready, filt, rep_rst, rep_int, rep_cmpclk, rep_en}) === 1'bx) begin
      x_outputs++;
      if (x_outputs <= 10)
        $display("unknown output at %0t (%s): code=%b ready=%b filt=%b rst=%b int=%b cmpclk=%b en=%b",
                 $time, where, code, ready, filt, rep_rst, rep_int, rep_cmpclk, rep_en);
    end
  endtask

  always @(posedge clk) if (sampling) #0.1 sample("rising edge");
  always @(negedge clk) if (sampling) #0.1 sample("falling edge");

  initial begin
    @(posedge clk);
    sampling = 1'b1;
    #(4.3 * TS) bias_ok = 1'b1;
    repeat (50) @(posedge clk);
    for (int phase = 0; phase < 16; phase++) begin
      @(posedge clk);
      #(TS * phase / 16.0) en = 1'b0;
      #1 sample("en fell");
      repeat (3) @(posedge clk);
      #(TS * phase / 16.0) en = 1'b1;
      #1 sample("en rose");
      repeat (50) @(posedge clk);
    end
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end
endmodule
