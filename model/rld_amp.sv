// Real-number model of the right-leg driver amplifier (rld_core with rld_bias)
//
// The differential input drives A0 (1 + s/wz)/((1 + s/wp1)(1 + s/wp2)), split into two
// first-order sections by partial fractions and stepped every STEP_NS by their exact
// discretisation. The first stage's limited current is a clamp on the input that the sections
// see, so the output slews at its rising and falling limits, and the dominant state is held at
// the swing limits so that clipping never winds up. The output is a voltage: the 120 pF in
// parallel with 1 MOhm that the parameters were fitted with is inside the output pole.
// While off is high the amplifier is powered down: its states are set so that the output
// equals hold, and it starts again from there when off falls.

`timescale 1ns / 1ps

module rld_amp #(
    parameter PARAMS = "",
    parameter real STEP_NS = 1.0
) (
    input  real  inp,
    input  real  inn,
    input  logic off,
    input  real  hold,
    output real  out
);

  import rld_params::*;

  real a0, wp1, wp2, wz_inverse;
  real slew_rise, slew_fall, swing_high, swing_low, offset;
  real r1, r2, decay1, decay2;
  real rise_limit, fall_limit;
  real x1, x2, u, drive;

  // Parameters
  initial begin
    string path;
    real z1_hz;

    path = param_path(PARAMS);
    param_check(path);
    a0 = 10.0 ** (param_value(path, "gain_db") / 20.0);
    wp1 = 2.0 * 3.14159265358979 * param_value(path, "p1_hz");
    wp2 = 2.0 * 3.14159265358979 * param_value(path, "p2_hz");
    z1_hz = param_value(path, "z1_hz");
    slew_rise = param_value(path, "slew_rise_v_per_s");
    slew_fall = param_value(path, "slew_fall_v_per_s");
    swing_high = param_value(path, "swing_high_v");
    swing_low = param_value(path, "swing_low_v");
    offset = param_value(path, "offset_v");

    if (!(wp1 > 0.0 && wp2 > 0.0)) $fatal(1, "rld_amp: %s: poles must be positive", path);
    if (wp1 == wp2) $fatal(1, "rld_amp: %s: p1_hz and p2_hz must differ", path);
    if (z1_hz == 0.0) $fatal(1, "rld_amp: %s: z1_hz must not be 0", path);
    if (!(slew_rise > 0.0 && slew_fall > 0.0))
      $fatal(1, "rld_amp: %s: slew limits must be positive", path);
    if (!(swing_high > swing_low)) $fatal(1, "rld_amp: %s: swing_high_v must exceed swing_low_v", path);
    if (!(STEP_NS > 0.0)) $fatal(1, "rld_amp: STEP_NS must be positive");

    // Partial fractions, r1 + r2 = 1. A negative z1_hz is a right-half-plane zero.
    wz_inverse = 1.0 / (2.0 * 3.14159265358979 * z1_hz);
    r1 = (1.0 - wp1 * wz_inverse) / (1.0 - wp1 / wp2);
    r2 = (1.0 - wp2 * wz_inverse) / (1.0 - wp2 / wp1);
    decay1 = $exp(-STEP_NS * 1e-9 * wp1);
    decay2 = $exp(-STEP_NS * 1e-9 * wp2);
    if (!(r1 > 0.0)) $fatal(1, "rld_amp: %s: p1_hz must be the dominant pole", path);

    // Clamp on the dominant section's drive that gives exactly the slew limit at the output
    rise_limit = slew_rise * STEP_NS * 1e-9 / (a0 * r1 * (1.0 - decay1));
    fall_limit = slew_fall * STEP_NS * 1e-9 / (a0 * r1 * (1.0 - decay1));

    x1 = 0.0;
    x2 = 0.0;
    out = 0.0;
  end

  // Fixed-step update
  always begin
    #(STEP_NS);
    if (off) begin
      x1 = hold / a0;
      x2 = hold / a0;
      out = hold;
    end else begin
      u = inp - inn + offset;

      drive = u - x1;
      if (drive > rise_limit) drive = rise_limit;
      if (drive < -fall_limit) drive = -fall_limit;
      drive = x1 + drive;

      x1 = decay1 * x1 + (1.0 - decay1) * drive;
      x2 = decay2 * x2 + (1.0 - decay2) * drive;
      out = a0 * (r1 * x1 + r2 * x2);

      // Swing limits
      if (out > swing_high) begin
        x1 = (swing_high / a0 - r2 * x2) / r1;
        out = swing_high;
      end else if (out < swing_low) begin
        x1 = (swing_low / a0 - r2 * x2) / r1;
        out = swing_low;
      end
    end
  end

endmodule
