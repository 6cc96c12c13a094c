// Real-number model of the right-leg driver for the chip's top-level simulations
//
// The electrode voltages are averaged through R_eq into SUM, Cf integrates from SUM to RLD
// around the amplifier model, and VMID is the supply divider seen through its RC filter. RLD
// is a voltage: the 120 pF in parallel with 1 MOhm that the amplifier was fitted with is inside
// its output pole, so the model does not load RLD again. VSS is the reference of every node.

`timescale 1ns / 1ps

module rld_driver #(
    parameter PARAMS = "",
    parameter real STEP_NS = 1.0
) (
    input  real VDD,
    input  real VSS,
    input  real ELA,
    input  real ERA,
    output real RLD,
    output real VMID
);

  import rld_params::*;

  real r_eq, cf, vmid_ratio, vmid_tau;
  real cf_decay, vmid_decay;
  real sum, charge;

  rld_amp #(
      .PARAMS (PARAMS),
      .STEP_NS(STEP_NS)
  ) amplifier (
      .inp(VMID),
      .inn(sum),
      .out(RLD)
  );

  // Parameters
  initial begin
    string path;

    path = param_path(PARAMS);
    param_check(path);
    r_eq = param_value(path, "r_eq_ohm");
    cf = param_value(path, "cf_f");
    vmid_ratio = param_value(path, "vmid_ratio");
    vmid_tau = param_value(path, "vmid_tau_s");
    if (!(r_eq > 0.0 && cf > 0.0 && vmid_tau > 0.0))
      $fatal(1, "rld_driver: %s: r_eq_ohm, cf_f and vmid_tau_s must be positive", path);
    if (!(vmid_ratio > 0.0 && vmid_ratio < 1.0))
      $fatal(1, "rld_driver: %s: vmid_ratio must lie between 0 and 1", path);

    cf_decay = $exp(-STEP_NS * 1e-9 / (r_eq * cf));
    vmid_decay = $exp(-STEP_NS * 1e-9 / vmid_tau);
    charge = 0.0;
    sum = 0.0;
    VMID = 0.0;
  end

  // Passives, stepped half a step after the amplifier so that neither races the other.
  // Cf's voltage (SUM - RLD) relaxes towards the electrodes' mean less RLD with R_eq Cf.
  initial begin
    #(STEP_NS / 2);
    forever begin
      charge = cf_decay * charge + (1.0 - cf_decay) * ((ELA + ERA) / 2 - RLD);
      sum = RLD + charge;
      VMID = vmid_decay * VMID + (1.0 - vmid_decay) * (VSS + vmid_ratio * (VDD - VSS));
      #(STEP_NS);
    end
  end

endmodule
