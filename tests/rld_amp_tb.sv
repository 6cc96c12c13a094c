// Open-loop testbench of the amplifier model: INN held, INP stepped up and back with 5 ns edges

`timescale 1ns / 1ps

module rld_amp_tb;

  real inp, inn, out;
  real low, high, up_ns, down_ns, end_ns;
  string record;
  integer fd;

  rld_amp amp (
      .inp(inp),
      .inn(inn),
      .off(1'b0),
      .hold(0.0),
      .out(out)
  );

  function automatic real level(input real t);
    real edge_up, edge_down;
    edge_up = (t - up_ns) / 5.0;
    edge_down = (t - down_ns) / 5.0;
    edge_up = edge_up < 0.0 ? 0.0 : (edge_up > 1.0 ? 1.0 : edge_up);
    edge_down = edge_down < 0.0 ? 0.0 : (edge_down > 1.0 ? 1.0 : edge_down);
    return low + (high - low) * (edge_up - edge_down);
  endfunction

  // Source and record timing as in rld_follower_tb
  initial begin
    if (!($value$plusargs("record=%s", record) && $value$plusargs("inn=%f", inn)
          && $value$plusargs("low=%f", low) && $value$plusargs("high=%f", high)
          && $value$plusargs("up_ns=%f", up_ns) && $value$plusargs("down_ns=%f", down_ns)
          && $value$plusargs("end_ns=%f", end_ns)))
      $fatal(1, "rld_amp_tb: a plusarg is missing");
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "rld_amp_tb: cannot write %s", record);
    $fwrite(fd, " time              v(inp)            v(out)\n");
    $fwrite(fd, " %.10e  %.10e  %.10e\n", 0.0, level(0), 0.0);

    inp = level(0);
    #(amp.STEP_NS / 2);
    forever begin
      inp = level($realtime + amp.STEP_NS / 2);
      #(amp.STEP_NS);
    end
  end

  // One sample a nanosecond, for a model step of 1 ns
  initial begin
    #(1.0 - amp.STEP_NS / 2);
    for (int k = 1; k <= end_ns; k++) begin
      $fwrite(fd, " %.10e  %.10e  %.10e\n", k * 1e-9, level(k), out);
      #(1.0);
    end
    $fclose(fd);
    $finish;
  end

endmodule
