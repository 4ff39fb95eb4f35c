`timescale 1ps/1fs

module sd_rect_model
  import slice_model_pkg::*;
(
  input  logic step_in,
  input  real  in_mv,
  output real  sig_mv,
  output logic step_out
);

  real level [0:MAX_TABLE-1];
  real rectified [0:MAX_TABLE-1];
  int points;
  real alpha_block, alpha_filter;
  real average_mv;

  initial begin
    int fd, count;
    real dt;
    step_out = 1'b0;
    dt = step_ps();
    fd = table_open("sd_level_mv");
    points = table_length(fd, "sd_level_mv");
    for (int i = 0; i < points; i++)
      level[i] = table_next(fd, "sd_level_mv");
    $fclose(fd);
    fd = table_open("sd_rect_mv");
    count = table_length(fd, "sd_rect_mv");
    if (count != points)
      $fatal(1, "sd_rect_model: sd_rect_mv holds %0d points, sd_level_mv %0d", count, points);
    for (int i = 0; i < points; i++)
      rectified[i] = table_next(fd, "sd_rect_mv");
    $fclose(fd);
    if (level[0] != 0.0)
      $fatal(1, "sd_rect_model: the rectifier curve must start at zero input");
    alpha_block = pole_alpha(dt, 1000.0 * lookup("sd_block_ns"));
    alpha_filter = pole_alpha(dt, 1000.0 * lookup("sd_filter_ns"));
    average_mv = 0.0;
    sig_mv = rectified[0];
  end

  function automatic real curve(input real magnitude_mv);
    int i;
    if (magnitude_mv >= level[points - 1])
      return rectified[points - 1];
    i = 0;
    while (i < points - 2 && magnitude_mv > level[i + 1])
      i++;
    return rectified[i] + (magnitude_mv - level[i]) * (rectified[i + 1] - rectified[i]) / (level[i + 1] - level[i]);
  endfunction

  // dc block, full-wave rectifier, filter
  always @(posedge step_in or negedge step_in) begin
    real blocked;
    average_mv += alpha_block * (in_mv - average_mv);
    blocked = in_mv - average_mv;
    sig_mv += alpha_filter * (curve(blocked < 0.0 ? -blocked : blocked) - sig_mv);
    assert (sig_mv >= rectified[0] - 1e-6 && sig_mv <= rectified[points - 1] + 1e-6)
      else $error("sd_rect_model: output %f mV outside its curve", sig_mv);
    step_out = ~step_out;
  end

endmodule
