// Real-number model of the modulator: int1, int2 and the comparator, DOUT = D

`timescale 1ns / 1ps

module modulator (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  output logic dout
);
  real y1, y2;

  int1 first_stage (.clk(clk), .rst(rst), .vin(vin), .d(dout), .vout(y1));
  int2 second_stage (.clk(clk), .rst(rst), .vin(vin), .v1(y1), .d(dout), .vout(y2));
  comparator decision (.clk(clk), .rst(rst), .vin(y2), .d(dout));

endmodule
