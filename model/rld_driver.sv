// Real-number model of the right-leg driver for the chip's top-level simulations
//
// The electrode voltages are averaged through R_eq into SUM, and Cf in series with Rz closes
// the integrator from SUM to RLD around the amplifier model. VMID is the supply divider seen
// through its RC filter. RLD is a voltage: the 120 pF in parallel with 1 MOhm that the
// amplifier was fitted with is inside its output pole, so the model does not load RLD again.
// LOFF is the window comparator on SUM about VMID, and PD powers the whole driver down.
// VSS is the reference of every node.

`timescale 1ns / 1ps

module rld_driver #(
    parameter PARAMS = "",
    parameter real STEP_NS = 1.0,
    // A real net can't float. A released RLD is modelled as the cable load discharging it,
    // 120 pF in parallel with 1 MOhm, so it relaxes towards VSS with this time constant.
    parameter real LOAD_TAU_NS = 120000.0
) (
    input  real  VDD,
    input  real  VSS,
    input  real  ELA,
    input  real  ERA,
    output real  RLD,
    output real  VMID,
    input  logic PD,
    output logic LOFF
);

  import rld_params::*;

  real r_eq, rz, cf, vmid_ratio, vmid_tau, trip, clear;
  real cf_decay, vmid_decay, load_decay;
  real sum, charge, mean, released, error;
  real amplifier_out;

  rld_amp #(
      .PARAMS (PARAMS),
      .STEP_NS(STEP_NS)
  ) amplifier (
      .inp (VMID),
      .inn (sum),
      .off (PD),
      .hold(released),
      .out (amplifier_out)
  );

  // Parameters
  initial begin
    string path;

    path = param_path(PARAMS);
    param_check(path);
    r_eq = param_value(path, "r_eq_ohm");
    rz = param_value(path, "rz_ohm");
    cf = param_value(path, "cf_f");
    vmid_ratio = param_value(path, "vmid_ratio");
    vmid_tau = param_value(path, "vmid_tau_s");
    trip = param_value(path, "loff_trip_v");
    clear = param_value(path, "loff_release_v");
    if (!(r_eq > 0.0 && cf > 0.0 && vmid_tau > 0.0 && rz >= 0.0))
      $fatal(1, "rld_driver: %s: r_eq_ohm, cf_f and vmid_tau_s must be positive, rz_ohm not negative",
             path);
    if (!(vmid_ratio > 0.0 && vmid_ratio < 1.0))
      $fatal(1, "rld_driver: %s: vmid_ratio must lie between 0 and 1", path);
    if (!(trip > clear && clear > 0.0))
      $fatal(1, "rld_driver: %s: loff_trip_v must exceed loff_release_v, and both be positive", path);
    if (!(LOAD_TAU_NS > 0.0)) $fatal(1, "rld_driver: LOAD_TAU_NS must be positive");

    // Cf charges through R_eq and Rz in series
    cf_decay = $exp(-STEP_NS * 1e-9 / ((r_eq + rz) * cf));
    vmid_decay = $exp(-STEP_NS * 1e-9 / vmid_tau);
    load_decay = $exp(-STEP_NS / LOAD_TAU_NS);
    charge = 0.0;
    sum = 0.0;
    released = 0.0;
    VMID = 0.0;
    RLD = 0.0;
    LOFF = 1'b0;
  end

  // Passives, stepped half a step after the amplifier so that neither races the other. Cf's
  // voltage relaxes towards the electrodes' mean less RLD, and SUM divides what Cf leaves
  // between R_eq and Rz.
  initial begin
    #(STEP_NS / 2);
    forever begin
      mean = (ELA + ERA) / 2;
      RLD = PD ? released : amplifier_out;
      released = PD ? VSS + load_decay * (released - VSS) : RLD;
      charge = cf_decay * charge + (1.0 - cf_decay) * (mean - RLD);
      sum = (r_eq * (RLD + charge) + rz * mean) / (r_eq + rz);

      // The divider's lower end opens in power-down, so the filter charges towards VDD
      VMID = vmid_decay * VMID
          + (1.0 - vmid_decay) * (PD ? VDD : VSS + vmid_ratio * (VDD - VSS));

      // Window on SUM, with hysteresis, held low in power-down
      error = sum > VMID ? sum - VMID : VMID - sum;
      if (PD) LOFF = 1'b0;
      else if (error > trip) LOFF = 1'b1;
      else if (error < clear) LOFF = 1'b0;
      #(STEP_NS);
    end
  end

endmodule
