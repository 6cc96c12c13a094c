// Driver model with the electrodes on a body node that follows RLD through 1 us

`timescale 1ns / 1ps

module rld_driver_tb;

  real vdd, vss, ela, era, rld, vmid, body, end_us;
  real pd_from_us, pd_to_us, open_from_us, mains_v, mains_hz;
  logic pd, loff;
  string record;
  integer fd;

  rld_driver driver (
      .VDD (vdd),
      .VSS (vss),
      .ELA (ela),
      .ERA (era),
      .RLD (rld),
      .VMID(vmid),
      .PD  (pd),
      .LOFF(loff)
  );

  // Power-down and an open right-leg lead, each from a time given in us, or never
  initial begin
    if (!($value$plusargs("record=%s", record) && $value$plusargs("vdd=%f", vdd)
          && $value$plusargs("end_us=%f", end_us)))
      $fatal(1, "rld_driver_tb: a plusarg is missing");
    if (!$value$plusargs("pd_from_us=%f", pd_from_us)) pd_from_us = 1e9;
    if (!$value$plusargs("pd_to_us=%f", pd_to_us)) pd_to_us = 1e9;
    if (!$value$plusargs("open_from_us=%f", open_from_us)) open_from_us = 1e9;
    if (!$value$plusargs("mains_v=%f", mains_v)) mains_v = 0.0;
    if (!$value$plusargs("mains_hz=%f", mains_hz)) mains_hz = 50.0;
    pd = 1'b0;
    #(pd_from_us * 1000.0);
    pd = 1'b1;
    #((pd_to_us - pd_from_us) * 1000.0);
    pd = 1'b0;
  end

  // Body, a quarter step after the driver's updates. With the lead open it no longer follows
  // RLD and carries the mains pickup about its last level instead.
  initial begin
    real level, now_us;
    #0.1;
    vss = 0.0;
    body = 0.0;
    ela = 0.01;
    era = -0.01;
    level = 0.0;
    #0.15;
    forever begin
      now_us = $realtime / 1000.0;
      if (now_us < open_from_us) begin
        body = body + (rld - body) * (1.0 - $exp(-1e-9 / 1e-6));
        level = body;
      end else begin
        body = level + mains_v * $sin(2.0 * 3.14159265358979 * mains_hz
                                       * (now_us - open_from_us) * 1e-6);
      end
      ela = body + 0.01;
      era = body - 0.01;
      #1.0;
    end
  end

  initial begin
    #0.1;
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "rld_driver_tb: cannot write %s", record);
    $fwrite(fd, " time              v(vmid)           v(rld)            loff              pd\n");
    for (int k = 1; k <= end_us; k++) begin
      #(1000.0);
      $fwrite(fd, " %.10e  %.10e  %.10e  %d  %d\n", k * 1e-6, vmid, rld, loff, pd);
    end
    $fclose(fd);
    $finish;
  end

endmodule
