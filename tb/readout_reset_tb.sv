// Output bits of the readout left unknown once reset is asserted, with DOUT unknown through the reset

`timescale 1ns / 1ps

module readout_reset_tb;
  localparam real PERIOD = 25.0;
  localparam int OUTPUTS = 12;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic dout = 1'bx;
  logic bit_q;
  logic [8:0] sum;
  logic sum_valid;
  logic ovl;

  readout dut (.clk(clk), .rst_n(rst_n), .dout(dout), .bit_q(bit_q), .sum(sum), .sum_valid(sum_valid), .ovl(ovl));

  always #(PERIOD / 2.0) clk = ~clk;

  logic [OUTPUTS-1:0] unknown = '0;
  int checks = 0;

  task check;
    logic [OUTPUTS-1:0] outputs;
    begin
      outputs = {bit_q, sum, sum_valid, ovl};
      for (int k = 0; k < OUTPUTS; k++)
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
      checks++;
    end
  endtask

  // sampled halfway between the edges
  initial begin
    logic [15:0] pattern;
    int count;

    #3 rst_n = 1'b0;
    #1 check;
    repeat (4) begin
      #(PERIOD / 2.0) check;
    end

    // released in p1 with known DOUT, then a pseudo-random bitstream with long runs
    @(posedge clk) #1 dout = 1'b0;
    #2 rst_n = 1'b1;
    pattern = 16'hace1;
    for (int n = 0; n < 1200; n++) begin
      @(posedge clk) #1;
      pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      if (n < 300) dout = pattern[0];
      else if (n < 500) dout = 1'b1;
      else dout = pattern[3] & pattern[7];
      #(PERIOD / 4.0) check;
      #(PERIOD / 2.0) check;
    end

    count = 0;
    for (int k = 0; k < OUTPUTS; k++) count += unknown[k];
    $display("checks = %0d", checks);
    $display("reset_unknown = %0d", count);
    $finish;
  end

endmodule
