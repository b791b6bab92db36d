// Comparator: offset, and no new decision when the input is too small to resolve in p1

`timescale 1ns / 1ps

module comparator (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  output logic d
);
  import modulator_parameters::*;

  // D settles this long after the CLK rise
  localparam real DECISION_NS = 0.2;

  real offset, smallest;
  logic first;
  bit fresh;

  // The first decision after a reset comes from integrators at zero, so only the offset and
  // noise of the comparator would set it. The model takes it from +first (1 or -1, default 1),
  // as kemslewmod/loop.py does, and holds D there through the reset.
  initial begin
    int start;
    offset = get("comp_offset_mv") * 1.0e-3;
    smallest = at_least_zero("comp_min_input_mv") * 1.0e-3;
    if (!$value$plusargs("first=%d", start)) start = 1;
    if (start != 1 && start != -1) $fatal(1, "model: +first must be 1 or -1, not %0d", start);
    first = (start == 1);
    d = first;
    fresh = 1;
  end

  // An input below comp_min_input_mv does not resolve in time, and the latch keeps the
  // previous D.
  always @(posedge clk or posedge rst) begin
    automatic real level = vin + offset;
    if (rst || fresh) begin
      d <= #(DECISION_NS) first;
      fresh <= rst;
    end
    else if ((level < 0 ? -level : level) >= smallest || smallest == 0.0)
      d <= #(DECISION_NS) (level >= 0);
  end

endmodule
