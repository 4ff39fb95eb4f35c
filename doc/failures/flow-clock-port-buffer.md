# rx_ctrl flow: no clock tree on clk156

## Failure

In the first routed run of rx_ctrl, the buffer that drives clk156 fed 371 flop clock pins directly, with a 2.5 ns slew, and the setup slack was -1.54 ns. The clock tree log showed CTS-0105 ("Net ... already has clock buffer output59. Skipping...") for clk156, and a tree was built for clk312 alone.

## Cause

The flow buffers every port during global placement. clk156 is an output as well as the clock of the control logic, so its port buffer hung on the clock's root net. The clock tree builder takes a buffer that the flow inserted on a clock net for a tree already built, and it skips that clock.

## Fix

A hook before clock tree synthesis (flow/pre_cts.tcl) removes the buffer on the clk156 port, so the port hangs on the root net of the clk156 tree. The tree builder then found 370 sinks on clk156 and built its tree.
