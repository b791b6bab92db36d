// Charge transfer of a switched-capacitor stage in the two-region model of the reference paper

`timescale 1ns / 1ps

package settling;

  localparam real NEVER = 1.0e30;

  // Input of the OTA at the end of a transfer of the given duration, from its step dVi(0+)
  // (Catania et al., Energy Efficiency in Slew-Rate Enhanced Single-Stage OTAs for
  // Switched-Capacitor Applications, Section 2.1, Eq. 1): slewing at Iomax / C'S while |Vi| > Vdmax, then Vi = Vdmax exp(-t / tau). The
  // enhancer adds boost while the input is above its threshold, from on_delay after the step to
  // off_delay after the input has fallen below the threshold (Section 2.2). Only the half that
  // the step turns on is modelled. Rates are in V/ns at the OTA input, times in ns.
  function automatic real residue(real step, real vdmax, real slew, real tau, real duration,
                                  real boost, real threshold, real on_delay, real off_delay);
    real sign = (step < 0) ? -1.0 : 1.0;
    real u = sign * step;
    real t = 0.0;
    real on_at = (boost > 0 && u > threshold) ? on_delay : NEVER;
    real off_at = NEVER;
    bit on = 0;

    for (int segment = 0; segment < 64; segment++) begin
      real extra, dt, crossing, level, slope, shift;
      int region;
      bit hit, at_threshold;

      // enhancer events
      if (t >= on_at) begin
        on = (u > threshold);
        on_at = NEVER;
      end
      if (on && t >= off_at) begin
        on = 0;
        off_at = NEVER;
      end
      if (t >= duration) return sign * u;

      extra = on ? boost : 0.0;
      dt = duration - t;
      if (on_at - t < dt) dt = on_at - t;
      if (on && off_at - t < dt) dt = off_at - t;
      hit = 0;
      at_threshold = 0;
      level = 0.0;

      // region: 1 slewing down, -1 slewing up, 0 linear, 2 held at -Vdmax
      // At -Vdmax an enhancer stronger than the linear OTA pushes on, and the OTA slewing
      // back can hold the input there, which is region 2.
      if (u > vdmax) region = 1;
      else if (u < -vdmax) region = -1;
      else if (u == -vdmax && vdmax / tau < extra) region = (slew > extra) ? 2 : -1;
      else region = 0;

      // slewing, t1 of Eq. 1
      if (region == 1 || region == -1) begin
        slope = (region == 1) ? -(slew + extra) : slew - extra;
        if (region == 1) begin
          crossing = (u - vdmax) / (slew + extra);
          if (crossing < dt) begin dt = crossing; level = vdmax; hit = 1; end
          if (on && off_at == NEVER && threshold > vdmax && u > threshold) begin
            crossing = (u - threshold) / (slew + extra);
            if (crossing <= dt) begin dt = crossing; level = threshold; hit = 1; at_threshold = 1; end
          end
        end
        else if (slope > 0) begin
          crossing = (-vdmax - u) / slope;
          if (crossing < dt) begin dt = crossing; level = -vdmax; hit = 1; end
        end
        u = hit ? level : u + slope * dt;
      end

      // linear, t2 of Eq. 1, decaying towards -boost tau
      else if (region == 0) begin
        shift = extra * tau;
        if (shift > vdmax && u > -vdmax) begin
          crossing = tau * $ln((u + shift) / (shift - vdmax));
          if (crossing < dt) begin dt = crossing; level = -vdmax; hit = 1; end
        end
        if (on && off_at == NEVER && u > threshold) begin
          crossing = tau * $ln((u + shift) / (threshold + shift));
          if (crossing <= dt) begin dt = crossing; level = threshold; hit = 1; at_threshold = 1; end
        end
        u = hit ? level : (u + shift) * $exp(-dt / tau) - shift;
      end

      t += dt;
      if (at_threshold) off_at = t + off_delay;
    end
    $fatal(1, "model: a transfer did not finish in 64 segments (step %g V)", step);
    return 0.0;
  endfunction

endpackage
