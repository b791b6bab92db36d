// The readout takes the modulator's DOUT on every CLK fall, in p2, where the comparator's
// decision has long settled, and shows that bit as bit_q. It counts the ones in windows of 256
// bits and loads each count into sum, with sum_valid high for the cycle that follows. ovl is
// high while the last 64 bits or more were all equal, which the loop does only near or beyond
// full scale.

`timescale 1ns / 1ps

module readout (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dout,
  output logic       bit_q,
  output logic [8:0] sum,
  output logic       sum_valid,
  output logic       ovl
);
  localparam logic [6:0] RUN_LIMIT = 7'd64;

  logic [7:0] position;
  logic [7:0] ones;
  logic [6:0] run;
  logic [6:0] run_next;

  // A run starts afresh on the first bit after reset and on every change of bit.
  always_comb begin
    if (run == 0 || dout != bit_q) run_next = 7'd1;
    else if (run == RUN_LIMIT) run_next = run;
    else run_next = run + 7'd1;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_q <= 1'b0;
      position <= '0;
      ones <= '0;
      sum <= '0;
      sum_valid <= 1'b0;
      run <= '0;
      ovl <= 1'b0;
    end
    else begin
      bit_q <= dout;
      position <= position + 8'd1;

      // window of 256 bits
      if (position == 8'd255) begin
        sum <= {1'b0, ones} + {8'd0, dout};
        sum_valid <= 1'b1;
        ones <= '0;
      end
      else begin
        ones <= ones + {7'd0, dout};
        sum_valid <= 1'b0;
      end

      run <= run_next;
      ovl <= (run_next == RUN_LIMIT);
    end
  end

endmodule
