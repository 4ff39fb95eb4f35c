# rx_ctrl flow: hold repair on the clk312 to clk156 crossing

## Failure

After clock tree synthesis the flow reported 439 endpoints with hold violations, the worst -1.38 ns, and its hold repair added 275 delay cells without clearing them. Some sat on the synchronised reset, whose recovery check at the clk312 flops then failed by 0.34 ns at the slow corner. Timed one corner at a time, the paths from pair_q into the sequencer still missed hold by 0.46 ns at slow and 0.22 ns at fast.

## Cause

clk156 reaches its flops through the divider's flop, the buffer after it and its own tree, so it arrives well after clk312. The timer assumes that pair_q and the released reset may change on the clk312 edge where clk156 rises. In the gearbox they change only on the edges where clk156 falls, and clk156 stays low through the release of reset, so each clk156 flop that they reach has half a clk156 period of hold.

## Fix

The constraints move the hold check of the clk312 to clk156 paths one clk312 period later with `set_multicycle_path -hold -start 1`, and setup keeps its single clk312 period. The hold repair then found no violation, and the reset reached the clk312 flops with 1.33 ns of recovery slack at slow.
