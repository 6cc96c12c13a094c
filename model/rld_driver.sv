// Real-number model of the right-leg driver for the chip's top-level simulations
//
// The electrode voltages are averaged through R_eq into SUM. Cf in series with Rz, with Cs
// across both, closes the integrator from SUM to RLD around the amplifier model, and the two
// capacitor voltages are the network's states. VMID is the supply divider seen through its RC
// filter. RLD is a voltage: the 120 pF in parallel with 1 MOhm that the amplifier was fitted
// with is inside its output pole, so the model does not load RLD again. LOFF is the window
// comparator on SUM about VMID, and PD powers the whole driver down. VSS is the reference of
// every node.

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

  real r_eq, rz, cf, cs, vmid_ratio, vmid_tau, trip, clear;
  real vmid_decay, load_decay;
  real phi[2][2];
  real gamma[2];
  real sum, across_cs, across_cf, mean, released, error, next_cs;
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

  // Exact steps of the network for an input held over each step. With vs across Cs, vf across
  // Cf and u the electrodes' mean less RLD:
  //   Cs dvs/dt = (u - vs)/R_eq - (vs - vf)/Rz
  //   Cf dvf/dt = (vs - vf)/Rz
  task automatic network_steps(input real h);
    held_step("rld_driver: network", -(1.0 / r_eq + 1.0 / rz) / cs, 1.0 / (rz * cs),
              1.0 / (rz * cf), -1.0 / (rz * cf), 1.0 / (r_eq * cs), 0.0, h,
              phi[0][0], phi[0][1], phi[1][0], phi[1][1], gamma[0], gamma[1]);
  endtask

  // Parameters
  initial begin
    string path;

    path = param_path(PARAMS);
    param_check(path);
    r_eq = param_value(path, "r_eq_ohm");
    rz = param_value(path, "rz_ohm");
    cf = param_value(path, "cf_f");
    cs = param_value(path, "cs_f");
    vmid_ratio = param_value(path, "vmid_ratio");
    vmid_tau = param_value(path, "vmid_tau_s");
    trip = param_value(path, "loff_trip_v");
    clear = param_value(path, "loff_release_v");
    if (!(r_eq > 0.0 && rz > 0.0 && cf > 0.0 && cs > 0.0 && vmid_tau > 0.0))
      $fatal(1, "rld_driver: %s: r_eq_ohm, rz_ohm, cf_f, cs_f and vmid_tau_s must be positive",
             path);
    if (!(vmid_ratio > 0.0 && vmid_ratio < 1.0))
      $fatal(1, "rld_driver: %s: vmid_ratio must lie between 0 and 1", path);
    if (!(trip > clear && clear > 0.0))
      $fatal(1, "rld_driver: %s: loff_trip_v must exceed loff_release_v, and both be positive", path);
    if (!(LOAD_TAU_NS > 0.0)) $fatal(1, "rld_driver: LOAD_TAU_NS must be positive");

    network_steps(STEP_NS * 1e-9);
    vmid_decay = $exp(-STEP_NS * 1e-9 / vmid_tau);
    load_decay = $exp(-STEP_NS / LOAD_TAU_NS);
    across_cs = 0.0;
    across_cf = 0.0;
    sum = 0.0;
    released = 0.0;
    VMID = 0.0;
    RLD = 0.0;
    LOFF = 1'b0;
  end

  // Passives, stepped half a step after the amplifier so that neither races the other. With RLD
  // held over the step, the electrodes' mean less RLD drives the network's two states, and SUM
  // sits on Cs above RLD.
  initial begin
    #(STEP_NS / 2);
    forever begin
      mean = (ELA + ERA) / 2;
      RLD = PD ? released : amplifier_out;
      released = PD ? VSS + load_decay * (released - VSS) : RLD;
      next_cs = phi[0][0] * across_cs + phi[0][1] * across_cf + gamma[0] * (mean - RLD);
      across_cf = phi[1][0] * across_cs + phi[1][1] * across_cf + gamma[1] * (mean - RLD);
      across_cs = next_cs;
      sum = RLD + across_cs;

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
