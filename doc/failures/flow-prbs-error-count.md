# rx_ctrl flow: PRBS7 error count misses setup at the slow corner

## Failure

Routed and timed with the slow Liberty alone (1.08 V, 125 C), the paths from the checker's tail_q into errors_q missed setup by 1.00 ns of the 6.4 ns clk156 period. Before placement the same paths were 0.78 ns short, and synthesis for a 2.0 ns delay target, against the slow Liberty, or for area gave 0.78 to 1.20 ns short. The flow's timing repair could not close them. Every other path met setup with 0.29 ns or more.

## Cause

The checker predicts the next 64 bits from tail_q, counts the mismatches of the whole word and adds the count to the 16-bit saturating error register, all in one clk156 cycle. In the routed block that is 40 gates in series, repair buffers included, and 7.2 ns from the clock pin of tail_q at the slow corner with the 5 % derate.

## Fix

A register on the 7-bit count, added to the error register one clk156 cycle later and cleared with it, splits the path. The count of a word then shows in ERRORS one cycle later, and a clear still drops every word up to and including its own. rtl/rx_prbs_check.sv has that register. The routed block then met every flow row, with 0.14 ns of setup slack at slow on the lock decision, which still compares the count in the cycle of its word.
