// sdm_cal_reset_tb: reset test of the calibration logic in Icarus (four-state), which counts unknown outputs.
//
// Power-up as on the chip: every register starts unknown, en is tied high from the start and bias_ok rises
// only once the reference is up (here after 5.3 clocks). Then en is dropped and raised again at 16 phases of
// the clock (0 to 15/16 of a period), each time followed by a whole search with a replica model that answers
// at random (fixed seed). From the first clock edge on, every output is sampled on every clock edge, on every
// falling edge and 1 ns after each change of en; a sample with any X or Z bit counts once.
// Prints `x_outputs = N` at its end.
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
