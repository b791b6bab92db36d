// First integrator: sampling of the input on Cs1, DAC, slewing and settling with the enhancer

`timescale 1ns / 1ps

module int1 (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  input  logic d,
  output real  vout
);
  import modulator_parameters::*;
  import settling::*;

  real cs, ci, cp, cl, c_eff, attenuation, output_share;
  real vdmax, tau, slew, boost, threshold, on_delay, off_delay, duration;
  real offset, sigma, range;
  real gain_vo[$], gain_db[$];
  real error_x[2][$], error_v[2][$];
  bit signed_curve;
  logic previous;

  // Voltages are differential and capacitors those of one side, so the OTA currents must be
  // differential too (I(OUTP) - I(OUTN), twice the current of a side).
  initial begin
    int points;

    cs = positive("cs1_f");
    ci = positive("ci1_f");
    cp = at_least_zero("cp1_f");
    cl = at_least_zero("cl1_f");
    void'(positive("int1_gm_s"));

    // C'S and the attenuation of dVs into dVi(0+), Eq. 1 of Catania et al., Section 2.1
    c_eff = (cs + cp) * (1.0 + cl / ci) + cl;
    attenuation = cs / (cs + cp + ci * cl / (ci + cl));
    output_share = (cs + cp + ci) / ci;

    vdmax = positive("int1_vdmax_v");
    tau = positive("int1_tau_ns");
    slew = positive("int1_iomax_ua") * 1.0e-6 / c_eff * 1.0e-9;
    boost = get("int1_iomax_sre_ua") * 1.0e-6 / c_eff * 1.0e-9 - slew;
    if (boost < 0) $fatal(1, "model: int1_iomax_sre_ua is below int1_iomax_ua");
    threshold = positive("int1_sre_threshold_v");
    on_delay = at_least_zero("int1_sre_delay_ns");
    off_delay = at_least_zero("int1_sre_off_delay_ns");
    duration = positive("t_transfer_ns");
    void'(positive("t_sample_ns"));

    offset = get("int1_offset_mv") * 1.0e-3;
    sigma = at_least_zero("int1_noise_v");
    range = 2.0 * positive("int1_out_range_v");

    // gain against the differential output level
    points = count("int1_gain");
    for (int k = 0; k < points; k++) begin
      gain_vo.push_back(item("int1_gain", "vo", k));
      gain_db.push_back(item("int1_gain", "db", k));
    end
    check_sorted("int1_gain_vo", gain_vo);
    signed_curve = gain_vo[0] < 0;

    // sampling error, one table for each previous decision
    points = count("samp_error");
    for (int k = 0; k < points; k++) begin
      automatic real level = item("samp_error", "d", k);
      if (level != 1.0 && level != -1.0) $fatal(1, "model: samp_error_d_%0d is not +1 or -1", k);
      error_x[level > 0].push_back(item("samp_error", "x", k));
      error_v[level > 0].push_back(item("samp_error", "v", k));
    end
    for (int side = 0; side < 2; side++) begin
      if (error_x[side].size() == 0) $fatal(1, "model: samp_error has no point for decision %0d", side != 0 ? 1 : -1);
      check_sorted("samp_error_x", error_x[side]);
    end

    gaussian::seed(1, seed_plusarg());
    vout = 0.0;
    previous = 1'b1;
  end

  function automatic real gain(real level);
    real db = interpolate(signed_curve ? level : (level < 0 ? -level : level), gain_vo, gain_db);
    return 10.0 ** (db / 20.0);
  endfunction

  always @(negedge clk or posedge rst) begin
    real sampled, reference, step, target, a, settled, residual;

    if (rst) begin
      vout <= 0.0;
      previous <= d;
    end
    else begin
      // p1: input on Cs1, its error after the previous reference, offset and noise
      sampled = vin + interpolate(vin / FULL_SCALE, error_x[previous], error_v[previous]) + offset
                + sigma * gaussian::normal(1);

      // p2: bottom plates to the reference that D selects
      reference = d ? FULL_SCALE : -FULL_SCALE;
      step = reference - sampled;

      // settled level with the finite gain A at the ideal output
      // Vo = (Vo' (Ci + (Cp + Ci) / A) + Cs (Vs - Vref)) / (Ci + (Cs + Cp + Ci) / A)
      a = gain(vout + cs / ci * (sampled - reference));
      target = (vout * (ci + (cp + ci) / a) + cs * (sampled - reference)) / (ci + (cs + cp + ci) / a);

      // Eq. 1 from dVi(0+) = Cs dVs / (Cs + Cp + Ci Cl / (Ci + Cl)), output error (Cs + Cp + Ci) / Ci Vi
      residual = residue(attenuation * step, vdmax, slew, tau, duration, boost, threshold, on_delay, off_delay);
      settled = target + output_share * residual;

      vout <= (settled > range) ? range : (settled < -range) ? -range : settled;
      previous <= d;
    end
  end

endmodule
