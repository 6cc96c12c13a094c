// Driver model with the electrodes on a body node that follows RLD through 1 us

`timescale 1ns / 1ps

module rld_driver_tb;

  real vdd, vss, ela, era, rld, vmid, body, end_us;
  string record;
  integer fd;

  rld_driver driver (
      .VDD (vdd),
      .VSS (vss),
      .ELA (ela),
      .ERA (era),
      .RLD (rld),
      .VMID(vmid)
  );

  // Body, a quarter step after the driver's updates
  initial begin
    if (!($value$plusargs("record=%s", record) && $value$plusargs("vdd=%f", vdd)
          && $value$plusargs("end_us=%f", end_us)))
      $fatal(1, "rld_driver_tb: a plusarg is missing");
    vss = 0.0;
    body = 0.0;
    ela = 0.01;
    era = -0.01;
    #0.25;
    forever begin
      body = body + (rld - body) * (1.0 - $exp(-1e-9 / 1e-6));
      ela = body + 0.01;
      era = body - 0.01;
      #1.0;
    end
  end

  initial begin
    #0.1;
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "rld_driver_tb: cannot write %s", record);
    $fwrite(fd, " time              v(vmid)           v(rld)\n");
    for (int k = 1; k <= end_us; k++) begin
      #(1000.0);
      $fwrite(fd, " %.10e  %.10e  %.10e\n", k * 1e-6, vmid, rld);
    end
    $fclose(fd);
    $finish;
  end

endmodule
