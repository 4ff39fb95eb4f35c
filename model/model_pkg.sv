`timescale 1ps/1fs

package slice_model_pkg;

  localparam real BIT_PS = 100.0;
  localparam real LEAD_IN_PS = 2000.0;
  localparam real WORD_PS = 3200.0;
  localparam int MAX_TABLE = 4096;

  // parameters file: "name value" lines, then tables as "name count v0 v1 ..."
  function automatic string params_path();
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "slice_model: give the parameter file as +params=PATH");
    return path;
  endfunction

  function automatic int open_at(input string name);
    int fd;
    string token;
    fd = $fopen(params_path(), "r");
    if (fd == 0)
      $fatal(1, "slice_model: cannot open parameter file %s", params_path());
    while ($fscanf(fd, "%s", token) == 1)
      if (token == name)
        return fd;
    $fclose(fd);
    $fatal(1, "slice_model: parameter %s is missing from %s", name, params_path());
    return 0;
  endfunction

  function automatic real lookup(input string name);
    int fd;
    real value;
    fd = open_at(name);
    if ($fscanf(fd, "%f", value) != 1)
      $fatal(1, "slice_model: parameter %s has no number", name);
    $fclose(fd);
    return value;
  endfunction

  // a table is read as table_open, table_length, then table_next for each value
  function automatic int table_open(input string name);
    return open_at(name);
  endfunction

  function automatic int table_length(input int fd, input string name);
    int count;
    if ($fscanf(fd, "%d", count) != 1 || count < 2 || count > MAX_TABLE)
      $fatal(1, "slice_model: table %s has no valid length", name);
    return count;
  endfunction

  function automatic real table_next(input int fd, input string name);
    real value;
    if ($fscanf(fd, "%f", value) != 1)
      $fatal(1, "slice_model: table %s is short", name);
    return value;
  endfunction

  // +view=fine steps every picosecond for waveforms and eyes; the default steps once a bit
  function automatic bit fine_view();
    string view;
    if (!$value$plusargs("view=%s", view))
      return 1'b0;
    if (view == "fine")
      return 1'b1;
    if (view != "coarse")
      $fatal(1, "slice_model: +view=%s, use fine or coarse", view);
    return 1'b0;
  endfunction

  function automatic real step_ps();
    return fine_view() ? 1.0 : BIT_PS;
  endfunction

  function automatic real pole_alpha(input real dt_ps, input real tau_ps);
    if (tau_ps <= 0.0)
      return 1.0;
    return 1.0 - $exp(-dt_ps / tau_ps);
  endfunction

  function automatic real limit(input real value, input real low, input real high);
    if (value < low)
      return low;
    if (value > high)
      return high;
    return value;
  endfunction

endpackage
