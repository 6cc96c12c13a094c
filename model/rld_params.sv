// Parameter file of the right-leg driver model: one "name value" pair a line, "#" comments

package rld_params;

  function automatic bit param_known(input string name);
    string names[17] = '{"gain_db", "p1_hz", "p2_hz", "z1_hz",
                         "slew_rise_v_per_s", "slew_fall_v_per_s",
                         "swing_high_v", "swing_low_v", "offset_v",
                         "r_eq_ohm", "rz_ohm", "cf_f", "cs_f", "vmid_ratio", "vmid_tau_s",
                         "loff_trip_v", "loff_release_v"};
    foreach (names[i]) if (names[i] == name) return 1;
    return 0;
  endfunction

  // The file named by +rld_params= wins over the instance's own path.
  function automatic string param_path(input string path);
    string given;
    if ($value$plusargs("rld_params=%s", given)) return given;
    if (path == "") $fatal(1, "rld_params: no parameter file (give +rld_params=PATH)");
    return path;
  endfunction

  // Every line of the file must be blank, a comment or a known name with one number, and
  // no name may appear twice. A number that only starts well (1.2x, 1e) is refused.
  function automatic void param_check(input string path);
    integer fd, count, number;
    string line, name, token, extra, seen;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rld_params: cannot open %s", path);
    number = 0;
    seen = " ";
    while ($fgets(line, fd) != 0) begin
      number = number + 1;
      name = "";
      token = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, token, extra);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2)
        $fatal(1, "rld_params: %s line %0d: expected a name and one number", path, number);
      if (!param_known(name))
        $fatal(1, "rld_params: %s line %0d: unknown field %s", path, number, name);
      if (param_contains(seen, {" ", name, " "}))
        $fatal(1, "rld_params: %s line %0d: %s given twice", path, number, name);
      seen = {seen, name, " "};
      extra = "";
      if ($sscanf(token, "%f%s", value, extra) != 1 || !(value == value)
          || value > 1e300 || value < -1e300)
        $fatal(1, "rld_params: %s line %0d: %s is not a number: %s", path, number, name, token);
    end
    $fclose(fd);
  endfunction

  function automatic real param_value(input string path, input string name);
    integer fd, count;
    string line, key, token;
    real found;
    bit present;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rld_params: cannot open %s", path);
    present = 0;
    found = 0.0;
    while ($fgets(line, fd) != 0) begin
      key = "";
      count = $sscanf(line, "%s %f", key, found);
      if (count == 2 && key == name) begin
        present = 1;
        break;
      end
    end
    $fclose(fd);
    if (!present) $fatal(1, "rld_params: %s: missing field %s", path, name);
    return found;
  endfunction

  function automatic bit param_contains(input string text, input string part);
    for (int i = 0; i + part.len() <= text.len(); i++)
      if (text.substr(i, i + part.len() - 1) == part) return 1;
    return 0;
  endfunction

  // Exact step of dx/dt = A x + B u over h for u held over the step, with A 2 by 2 and its
  // eigenvalues real and distinct, as for any network of two capacitors and positive resistors.
  // Then exp(A h) = c0 I + c1 A, and the input's share is A^-1 (exp(A h) - I) B.
  task automatic held_step(input string who, input real a00, a01, a10, a11, b0, b1, h,
                           output real p00, p01, p10, p11, g0, g1);
    real trace, determinant, root, lambda1, lambda2, c0, c1, held0, held1;

    trace = a00 + a11;
    determinant = a00 * a11 - a01 * a10;
    root = $sqrt(trace * trace / 4.0 - determinant);
    if (!(root > 0.0)) $fatal(1, "%s: the eigenvalues are not real and distinct", who);
    lambda1 = trace / 2.0 + root;
    lambda2 = trace / 2.0 - root;
    c1 = ($exp(lambda1 * h) - $exp(lambda2 * h)) / (lambda1 - lambda2);
    c0 = (lambda1 * $exp(lambda2 * h) - lambda2 * $exp(lambda1 * h)) / (lambda1 - lambda2);
    p00 = c0 + c1 * a00;
    p01 = c1 * a01;
    p10 = c1 * a10;
    p11 = c0 + c1 * a11;

    // (exp(A h) - I) B, then A^-1 of it
    held0 = (p00 - 1.0) * b0 + p01 * b1;
    held1 = p10 * b0 + (p11 - 1.0) * b1;
    g0 = (a11 * held0 - a01 * held1) / determinant;
    g1 = (a00 * held1 - a10 * held0) / determinant;
  endtask

endpackage
