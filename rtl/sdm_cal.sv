// Start-up search of the bank code against the replica RC integrator.
`timescale 1ns / 1ps

module sdm_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp_cal,
    input  logic       ovr,
    input  logic [4:0] ovr_code,
    output logic [4:0] code,
    output logic       ready,
    output logic       filt,
    output logic       rep_rst,
    output logic       rep_int,
    output logic       rep_cmpclk,
    output logic       rep_en
);

  localparam int WAIT_CLOCKS = 16;
  localparam int INT_CLOCKS = 3;

  typedef enum logic [2:0] {
    S_WAIT = 3'd0,
    S_RST  = 3'd1,
    S_INT  = 3'd2,
    S_HOLD = 3'd3,
    S_DONE = 3'd4
  } state_t;

  // Reset: asserted asynchronously on !(en & bias_ok), released synchronously through two flops.
  logic arst_n;
  logic sync1, rst_n;
  assign arst_n = en & bias_ok;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      sync1 <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      rst_n <= sync1;
    end
  end

  state_t     state;
  logic [3:0] count;  // clocks spent in WAIT (0..15) or INT (0..2)
  logic [2:0] bitn;   // bit under trial, 4 (MSB) down to 0
  logic [4:0] sar;    // search register

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_WAIT;
      count <= 4'd0;
      bitn  <= 3'd4;
      sar   <= 5'b10000;
    end else begin
      case (state)
        S_WAIT: begin
          if (count == 4'(WAIT_CLOCKS - 1)) begin
            count <= 4'd0;
            if (ovr) begin
              state <= S_DONE;
              sar   <= ovr_code;  // the override loads the register once; ovr and oc are ignored after this
            end else begin
              state <= S_RST;
              bitn  <= 3'd4;
              sar   <= 5'b10000;  // first trial: MSB set, the rest cleared
            end
          end else begin
            count <= count + 4'd1;
          end
        end
        S_RST: begin
          state <= S_INT;
          count <= 4'd0;
        end
        S_INT: begin
          if (count == 4'(INT_CLOCKS - 1)) begin
            state <= S_HOLD;
            count <= 4'd0;
          end else begin
            count <= count + 4'd1;
          end
        end
        S_HOLD: begin
          // Keep the trial bit when the RC product is still short (cmp_cal = 1), else clear it.
          if (!cmp_cal) sar[bitn] <= 1'b0;
          if (bitn == 3'd0) begin
            state <= S_DONE;
          end else begin
            sar[bitn-3'd1] <= 1'b1;  // next trial bit
            bitn  <= bitn - 3'd1;
            state <= S_RST;
          end
        end
        default: state <= S_DONE;  // S_DONE holds until reset
      endcase
    end
  end

  // The comparator clock rises on the falling edge in the middle of HOLD and falls half a clock after HOLD ends.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rep_cmpclk <= 1'b0;
    else rep_cmpclk <= (state == S_HOLD);
  end

  // Outputs are gated by the synchronised reset, so they are defined from power-up on, before any clock edge.
  assign code    = !rst_n ? 5'b10000 : sar;
  assign ready   = rst_n && (state == S_DONE);
  assign filt    = ready;
  assign rep_rst = rst_n && (state == S_RST);
  assign rep_int = rst_n && (state == S_INT);
  assign rep_en  = rst_n && (state != S_DONE);  // the replica runs only while a search may still need it

endmodule
