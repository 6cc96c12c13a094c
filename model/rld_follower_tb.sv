// Follower steps of the amplifier model, with the levels and timing of follower_step

`timescale 1ns / 1ps

module rld_follower_tb;

  real src, out;
  real vdd, end_us;
  string record;
  integer fd;

  rld_amp amp (
      .inp(src),
      .inn(out),
      .off(1'b0),
      .hold(0.0),
      .out(out)
  );

  // Input levels against time in ns, 5 ns edges
  function automatic real level(input real t);
    real low, high, deep;
    real times[12];
    real values[12];
    low = vdd / 2 - 0.05;
    high = vdd / 2 + 0.05;
    deep = vdd / 2 - 0.35;
    times = '{0, 2000, 2005, 8000, 8005, 14000, 14005, 18000, 18005, 24000, 24005, 30000};
    values = '{low, low, high, high, low, low, deep, deep, high, high, deep, deep};
    for (int i = 1; i < 12; i++)
      if (t <= times[i])
        return values[i-1] + (values[i] - values[i-1]) * (t - times[i-1]) / (times[i] - times[i-1]);
    return values[11];
  endfunction

  // The source moves half a model step ahead of the amplifier's update. An update at t
  // gives the output at t + STEP_NS, so each sample is read half a step before its own time.
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "rld_follower_tb: no +vdd=VOLTS");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "rld_follower_tb: no +record=FILE");
    if (!$value$plusargs("end_us=%f", end_us)) end_us = 30.0;
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "rld_follower_tb: cannot write %s", record);
    $fwrite(fd, " time              v(src)            v(out)\n");
    $fwrite(fd, " %.10e  %.10e  %.10e\n", 0.0, level(0), 0.0);

    src = level(0);
    #(amp.STEP_NS / 2);
    forever begin
      src = level($realtime + amp.STEP_NS / 2);
      #(amp.STEP_NS);
    end
  end

  initial begin
    #(2.0 - amp.STEP_NS / 2);
    for (int k = 1; k * 2.0 <= end_us * 1000.0; k++) begin
      $fwrite(fd, " %.10e  %.10e  %.10e\n", k * 2e-9, level(k * 2.0), out);
      #(2.0);
    end
    $fclose(fd);
    $finish;
  end

endmodule
