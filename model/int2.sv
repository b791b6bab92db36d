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

  real cs, cff, ci, cp, cl;
  real input_per_charge, output_share, load_capacitance, tau, slew, duration, inverse_gain, sigma, range;

  initial begin
    // capacitors of the stage
    // The fixed values (one unit for Cs2 and Cff, four for Ci2, no Cp and the wire load of
    // the schematic alone as Cl) stand in only for a parameter file that lacks the names.
    cs = optional("cs2_f", 125.0e-15);
    cff = optional("cff_f", 125.0e-15);
    ci = optional("ci2_f", 500.0e-15);
    cp = optional("cp2_f", 0.0);
    cl = optional("cl2_f", 45.0e-15);
    if (!(cs > 0 && cff > 0 && ci > 0 && cp >= 0 && cl >= 0))
      $fatal(1, "model: int2's capacitors must be above zero (cs2_f, cff_f, ci2_f) or not negative (cp2_f, cl2_f)");

    // C'L of the reference paper's Eq. 8, so that the output slews at Iomax / C'L
    load_capacitance = cl + ci * (cs + cff + cp) / (cs + cff + cp + ci);
    input_per_charge = 1.0 / (cs + cff + cp + ci * cl / (ci + cl));
    output_share = (cs + cff + cp + ci) / ci;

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
      // Ci (Vo - Vo') = Cs (V1 - Vref) + Cff Vin - (Cs + Cff + Cp + Ci) Vo / A + (Cp + Ci) Vo' / A
      reference = d ? FULL_SCALE : -FULL_SCALE;
      charge = cs * (sampled - reference) + cff * vin;
      target = (vout * (ci + (cp + ci) * inverse_gain) + charge) / (ci + (cs + cff + cp + ci) * inverse_gain);

      // Eq. 1 at the output: the linear rate e / tau meets the slew rate at Iomax tau / C'L,
      // which is Vdmax at the output when Iomax = Gm Vdmax
      step = -output_share * input_per_charge * charge;
      settled = target + residue(step, slew * tau, slew, tau, duration, 0.0, 1.0, NEVER, 0.0);

      vout <= (settled > range) ? range : (settled < -range) ? -range : settled;
    end
  end

endmodule
