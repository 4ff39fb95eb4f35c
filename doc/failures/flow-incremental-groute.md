# rx_ctrl flow: global routing stopped after its timing repair

## Failure

Once the clk312 to clk156 hold exception was in the constraints, the flow stopped in global routing with GRT-0116 ("Global routing finished with congestion"). The first global route had used 14 % of the routing resources with no overflow on any layer. The stop came from the incremental reroute after the repair that follows global routing, which had resized 76 cells and added 22 buffers while it tried to close the error count of the PRBS7 checker.

## Cause

The incremental reroute of the installed OpenROAD reported congestion where the full route had found none. OpenROAD's issue "grt: routing congestion with 3D edge usage underflow" describes the same stop in incremental routing during timing repair, where routing resources are updated wrongly. The checker's path cannot be closed by sizing, so the repair changed many nets on that design.

## Fix

The flow skips the repair after global routing (SKIP_INCREMENTAL_REPAIR = 1), and the repair after the clock tree aims 0.2 ns above zero in setup (SETUP_SLACK_MARGIN) and 0.05 ns in hold. The bench times the routed block again at each corner. The flow then ran through in 9 to 12 minutes with no route violation. With the checker's count split by a register, the block met setup at slow by 0.14 ns this way, against 0.27 ns with the repair after global routing, which ran through on that design.
