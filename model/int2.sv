// Second integrator: int1's output on Cs2, the input feed-in on Cff, settling without enhancer

`timescale 1ns / 1ps

module int2 (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  input  real  v1,
  input  logic d,
  output real  vout
);
  import modulator_parameters::*;
  import settling::*;

  // Capacitors of the stage: no parameter gives them. Cp is left out and Cl is the wire load
  // of the schematic, without the comparator's input.
  localparam real CS = 125.0e-15;
  localparam real CFF = 125.0e-15;
  localparam real CI = 500.0e-15;
  localparam real CL = 45.0e-15;

  real input_per_charge, output_share, load_capacitance, tau, slew, duration, inverse_gain, sigma, range;

  initial begin
    // C'L of the reference paper's Eq. 8, so that the output slews at Iomax / C'L
    load_capacitance = CL + CI * (CS + CFF) / (CS + CFF + CI);
    input_per_charge = 1.0 / (CS + CFF + CI * CL / (CI + CL));
    output_share = (CS + CFF + CI) / CI;

    tau = positive("int2_tau_ns");
    slew = positive("int2_iomax_ua") * 1.0e-6 / load_capacitance * 1.0e-9;
    duration = positive("t_transfer_ns");
    inverse_gain = 10.0 ** (-get("int2_gain_db") / 20.0);
    sigma = at_least_zero("int2_noise_v");
    range = 2.0 * positive("int2_out_range_v");

    gaussian::seed(2, seed_plusarg());
    vout = 0.0;
  end

  always @(negedge clk or posedge rst) begin
    real sampled, reference, charge, target, settled, step;

    if (rst) vout <= 0.0;
    else begin
      // p1: int1's output with int2's noise on Cs2, the input on Cff
      sampled = v1 + sigma * gaussian::normal(2);

      // p2: Cs2 to the reference, the Cff bottoms shorted
      reference = d ? FULL_SCALE : -FULL_SCALE;
      charge = CS * (sampled - reference) + CFF * vin;
      target = (vout * (CI + CI * inverse_gain) + charge) / (CI + (CS + CFF + CI) * inverse_gain);

      // Eq. 1 at the output: the linear rate e / tau meets the slew rate at Iomax tau / C'L,
      // which is Vdmax at the output when Iomax = Gm Vdmax
      step = -output_share * input_per_charge * charge;
      settled = target + residue(step, slew * tau, slew, tau, duration, 0.0, 1.0, NEVER, 0.0);

      vout <= (settled > range) ? range : (settled < -range) ? -range : settled;
    end
  end

endmodule
