`timescale 1ps/1fs

module sum_pair_model
  import slice_model_pkg::*;
(
  input  real ctl_mv,
  output real offset_mv
);

  real control [0:MAX_TABLE-1];
  real added [0:MAX_TABLE-1];
  int points;

  initial begin
    int fd, count;
    fd = table_open("sum_ctl_mv");
    points = table_length(fd, "sum_ctl_mv");
    for (int i = 0; i < points; i++)
      control[i] = table_next(fd, "sum_ctl_mv");
    $fclose(fd);
    fd = table_open("sum_mv");
    count = table_length(fd, "sum_mv");
    if (count != points)
      $fatal(1, "sum_pair_model: sum_mv holds %0d points, sum_ctl_mv %0d", count, points);
    for (int i = 0; i < points; i++)
      added[i] = table_next(fd, "sum_mv");
    $fclose(fd);
    offset_mv = 0.0;
  end

  // steering curve, held flat beyond the characterised range
  always @(ctl_mv) begin
    int i;
    i = 0;
    while (i < points - 2 && ctl_mv > control[i + 1])
      i++;
    if (ctl_mv <= control[0])
      offset_mv = added[0];
    else if (ctl_mv >= control[points - 1])
      offset_mv = added[points - 1];
    else
      offset_mv = added[i] + (ctl_mv - control[i]) * (added[i + 1] - added[i]) / (control[i + 1] - control[i]);
  end

endmodule
