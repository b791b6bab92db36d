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
  real offset, sigma, lowest, highest, held;
  real knot_v[$], knot_g[$], knot_i[$];
  real error_x[2][$], error_v[2][$];
  logic previous;

  // Voltages are differential and capacitors those of one side, so the OTA currents must be
  // differential too (I(OUTP) - I(OUTN), twice the current of a side).
  initial begin
    int points, zero;
    real gain_vo[$], gain_db[$], level[$], db[$], origin;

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

    // The output range is where the gain is 6 dB down, and the output goes on well past
    // it, so it is only checked here. The ends of the gain curve bound the output instead.
    void'(positive("int1_out_range_v"));

    // gain against the differential output level
    points = count("int1_gain");
    for (int k = 0; k < points; k++) begin
      gain_vo.push_back(item("int1_gain", "vo", k));
      gain_db.push_back(item("int1_gain", "db", k));
    end
    check_sorted("int1_gain_vo", gain_vo);
    if (!(gain_vo[points - 1] > 0)) $fatal(1, "model: int1_gain ends at or below zero output");

    // A curve from zero output up is the same for both signs, and is mirrored.
    if (gain_vo[0] >= 0)
      for (int k = points - 1; k >= 0; k--)
        if (gain_vo[k] > 0) begin
          level.push_back(-gain_vo[k]);
          db.push_back(gain_db[k]);
        end
    for (int k = 0; k < points; k++) begin
      if (gain_vo[k] > 0 && (level.size() == 0 || level[level.size() - 1] < 0)) begin
        level.push_back(0.0);
        db.push_back(interpolate(0.0, gain_vo, gain_db));
      end
      level.push_back(gain_vo[k]);
      db.push_back(gain_db[k]);
    end

    // knots of 1 / A, and the integral of 1 / A from zero output to each
    zero = -1;
    foreach (level[k]) begin
      knot_v.push_back(level[k]);
      knot_g.push_back(10.0 ** (-db[k] / 20.0));
      knot_i.push_back(k == 0 ? 0.0 : knot_i[k - 1] + part(k - 1, level[k]));
      if (level[k] == 0.0) zero = k;
    end
    if (zero < 0) $fatal(1, "model: int1_gain does not reach zero output");
    origin = knot_i[zero];
    foreach (knot_i[k]) knot_i[k] -= origin;
    lowest = knot_v[0];
    highest = knot_v[knot_v.size() - 1];

    // sampling error, one table for each previous decision
    points = count("samp_error");
    for (int k = 0; k < points; k++) begin
      automatic real previous_d = item("samp_error", "d", k);
      if (previous_d != 1.0 && previous_d != -1.0) $fatal(1, "model: samp_error_d_%0d is not +1 or -1", k);
      error_x[previous_d > 0].push_back(item("samp_error", "x", k));
      error_v[previous_d > 0].push_back(item("samp_error", "v", k));
    end
    for (int side = 0; side < 2; side++) begin
      if (error_x[side].size() == 0) $fatal(1, "model: samp_error has no point for decision %0d", side != 0 ? 1 : -1);
      check_sorted("samp_error_x", error_x[side]);
    end

    gaussian::seed(1, seed_plusarg());
    vout = 0.0;
    held = 0.0;
    previous = 1'b1;
  end

  // segment of the knots that holds the level, the end ones beyond the curve
  function automatic int segment(real level);
    int k = 0;
    while (k < knot_v.size() - 2 && level > knot_v[k + 1]) k++;
    return k;
  endfunction

  // The gain is linear in dB between knots, so 1 / A is exponential there and
  // its integral from the knot is g0 h (r^t - 1) / ln r, with r = g1 / g0 and t = (V - V0) / h.
  function automatic real part(int k, real level);
    real h = knot_v[k + 1] - knot_v[k];
    real t = (level - knot_v[k]) / h;
    real rate = $ln(knot_g[k + 1] / knot_g[k]);
    if (rate < 1.0e-6 && rate > -1.0e-6) return knot_g[k] * h * t * (1.0 + t * rate / 2.0 + (t * rate) ** 2 / 6.0);
    return knot_g[k] * h * ($exp(t * rate) - 1.0) / rate;
  endfunction

  function automatic real inverse_gain(real level);
    int k = segment(level);
    return knot_g[k] * $exp((level - knot_v[k]) / (knot_v[k + 1] - knot_v[k]) * $ln(knot_g[k + 1] / knot_g[k]));
  endfunction

  // OTA input that holds the output at the level: Vid(Vo) = Vos + integral of dV / A(V) from 0 to Vo
  function automatic real input_for(real level);
    int k = segment(level);
    return offset + knot_i[k] + part(k, level);
  endfunction

  // Vo of the charge balance Ci Vo + (Cs + Cp + Ci) Vid(Vo) = demand, by Newton steps kept
  // inside a bracket, or the end of the gain curve when the balance lies beyond it
  function automatic real balance(real demand, real start);
    real low = lowest, high = highest, level = start, next, excess;
    if (ci * highest + (cs + cp + ci) * input_for(highest) <= demand) return highest;
    if (ci * lowest + (cs + cp + ci) * input_for(lowest) >= demand) return lowest;
    if (!(level > low && level < high)) level = 0.5 * (low + high);
    for (int step = 0; step < 100; step++) begin
      excess = ci * level + (cs + cp + ci) * input_for(level) - demand;
      if (excess == 0) return level;
      if (excess > 0) high = level;
      else low = level;
      next = level - excess / (ci + (cs + cp + ci) * inverse_gain(level));
      if (next - level < 1.0e-13 && level - next < 1.0e-13) return next;
      level = (next > low && next < high) ? next : 0.5 * (low + high);
    end
    $fatal(1, "model: int1's charge balance did not converge (demand %g C)", demand);
    return 0.0;
  endfunction

  always @(negedge clk or posedge rst) begin
    real sampled, reference, step, demand, start, g, target, residual, settled;

    if (rst) begin
      vout <= 0.0;
      held <= 0.0;
      previous <= d;
    end
    else begin
      // p1: input on Cs1, its error after the previous reference, and noise
      sampled = vin + interpolate(vin / FULL_SCALE, error_x[previous], error_v[previous]) + sigma * gaussian::normal(1);

      // p2: bottom plates to the reference that D selects
      reference = d ? FULL_SCALE : -FULL_SCALE;
      step = reference - sampled;

      // Charge on the summing node, with Vid the OTA input (AINP - AINN = GN - GP), which p1
      // holds from the last transfer (zero after reset, where the inputs are tied to VCMI):
      // Ci (Vo - Vo') = Cs (Vs - Vref) - (Cs + Cp + Ci) Vid(Vo) + (Cp + Ci) Vid'
      // Newton starts from the classic solution with the gain at Vo'.
      demand = ci * vout + cs * (sampled - reference) + (cp + ci) * held;
      g = inverse_gain(vout);
      start = (vout * (ci + (cp + ci) * g) + cs * (sampled - reference)) / (ci + (cs + cp + ci) * g);
      target = balance(demand, start);

      // Eq. 1 from dVi(0+) = Cs dVs / (Cs + Cp + Ci Cl / (Ci + Cl)), output error (Cs + Cp + Ci) / Ci Vi
      residual = residue(attenuation * step, vdmax, slew, tau, duration, boost, threshold, on_delay, off_delay);
      settled = target + output_share * residual;
      settled = (settled > highest) ? highest : (settled < lowest) ? lowest : settled;

      vout <= settled;
      held <= input_for(settled);
      previous <= d;
    end
  end

endmodule
