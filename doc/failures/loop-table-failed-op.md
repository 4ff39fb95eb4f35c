# Window table kept a failed operating point

## Failure

The loop testbench stepped the 64 trim codes with one operating point each in a control loop. At ff transistors with bcs passives, 95 C and low supplies the point at code 14 did not converge (singular matrix, gmin stepping failed), and the table reported a window edge at code 14 and a window width of -16 codes. The window and fine-range sweeps also ran at code 32 only, so a part with a large offset never met its window there.

## Cause

A failed operating point leaves the previous vectors in place, and the loop read them as the new code's values. Each point also started from nothing, so the carry codes, where every bit changes, were the hardest to converge.

## Fix

The code is now a level on one source, decoded to the six bit inputs, and a dc sweep steps through the codes. Each point starts from its neighbour's solution, and a point that fails aborts the sweep, which fails the run. The fine-range and window sweeps and the small-signal run now sit at the code found from the window edges. The same sweep makes the trim table of the offset testbench, whose script also fails on an aborted analysis or an operating point that no gmin or source stepping rescued.
