// Driver model against the body model at 50 Hz, beside the same body on a passive right leg

`timescale 1ns / 1ps

module rld_cm_loop_tb #(
    parameter real STEP_NS = 20.0
);

  import rld_params::*;

  // Body model
  localparam real R_ELECTRODE = 51e3;
  localparam real C_ELECTRODE = 47e-9;
  localparam real R_PROTECT = 200e3;
  localparam real C_BODY = 200e-12;
  localparam real R_BUFFER = 10e3;
  localparam real MAINS_V = 5.0;
  localparam real TWO_PI = 2.0 * 3.14159265358979;

  real vdd, vss, ela, era, rld, vmid;
  logic pd, loff;
  real end_ms, sample_us, mains_hz;
  string record;
  integer fd;

  real phi[2][2];
  real gamma[2];
  real driven_ve, driven_vb, passive_ve, passive_vb;
  real source, body, body_passive, lead;

  // The cable load on RLD (120 pF in parallel with 1 MOhm) is inside the amplifier model's
  // fitted output pole, and the model's RLD is a voltage, so it is not loaded here again.
  rld_driver #(
      .STEP_NS(STEP_NS)
  ) driver (
      .VDD (vdd),
      .VSS (vss),
      .ELA (ela),
      .ERA (era),
      .RLD (rld),
      .VMID(vmid),
      .PD  (pd),
      .LOFF(loff)
  );

  // Exact steps of the right leg's path into the body, for an input held over each step. With
  // ve across the electrode, vb across the body's 200 pF (mains side less body) and u the
  // driving point less the mains source:
  //   Ce dve/dt = (u + vb - ve)/Rp - ve/Re
  //   Cb dvb/dt = -(u + vb - ve)/Rp
  task automatic path_steps(input real h);
    held_step("rld_cm_loop_tb: right-leg path",
              -(1.0 / R_PROTECT + 1.0 / R_ELECTRODE) / C_ELECTRODE,
              1.0 / (R_PROTECT * C_ELECTRODE), 1.0 / (R_PROTECT * C_BODY),
              -1.0 / (R_PROTECT * C_BODY), 1.0 / (R_PROTECT * C_ELECTRODE),
              -1.0 / (R_PROTECT * C_BODY), h,
              phi[0][0], phi[0][1], phi[1][0], phi[1][1], gamma[0], gamma[1]);
  endtask

  task automatic path_step(inout real ve, inout real vb, input real drive);
    real next;
    next = phi[0][0] * ve + phi[0][1] * vb + gamma[0] * drive;
    vb = phi[1][0] * ve + phi[1][1] * vb + gamma[1] * drive;
    ve = next;
  endtask

  // Body, three quarters of a step after the amplifier, so a quarter step after the driver's
  // passives. The arms' electrodes carry no current into the buffers' inputs, and each buffer's
  // 10 kOhm feeds its averaging string of 2 R_eq into SUM.
  initial begin
    if (!($value$plusargs("record=%s", record) && $value$plusargs("vdd=%f", vdd)
          && $value$plusargs("end_ms=%f", end_ms)))
      $fatal(1, "rld_cm_loop_tb: a plusarg is missing");
    if (!$value$plusargs("sample_us=%f", sample_us)) sample_us = 10.0;
    if (!$value$plusargs("mains_hz=%f", mains_hz)) mains_hz = 50.0;
    if (!(STEP_NS > 0.0 && sample_us * 1000.0 / STEP_NS == $floor(sample_us * 1000.0 / STEP_NS + 0.5)))
      $fatal(1, "rld_cm_loop_tb: sample_us must be a whole number of steps");

    path_steps(STEP_NS * 1e-9);
    vss = 0.0;
    pd = 1'b0;
    driven_ve = 0.0;
    driven_vb = 0.0;
    passive_ve = 0.0;
    passive_vb = 0.0;
    source = 0.0;
    body = 0.0;
    body_passive = 0.0;
    ela = 0.0;
    era = 0.0;

    #(0.75 * STEP_NS);
    forever begin
      source = MAINS_V * $sin(TWO_PI * mains_hz * $realtime * 1e-9);
      path_step(driven_ve, driven_vb, rld - source);
      path_step(passive_ve, passive_vb, vdd / 2 - source);
      body = source - driven_vb;
      body_passive = source - passive_vb;
      lead = (2.0 * driver.r_eq * body + R_BUFFER * driver.sum) / (2.0 * driver.r_eq + R_BUFFER);
      ela = lead;
      era = lead;
      #(STEP_NS);
    end
  end

  // Record, an eighth of a step after the body
  initial begin
    #(0.875 * STEP_NS);
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "rld_cm_loop_tb: cannot write %s", record);
    $fwrite(fd, " time              v(body)           v(body_passive)\n");
    for (int k = 0; k * sample_us <= end_ms * 1000.0; k++) begin
      $fwrite(fd, " %.10e  %.10e  %.10e\n", k * sample_us * 1e-6, body, body_passive);
      #(sample_us * 1000.0);
    end
    $fclose(fd);
    $finish;
  end

endmodule
