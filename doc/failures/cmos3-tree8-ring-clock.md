# tree8: divide-by-8 too slow at the slow corners

## Failure

In the lane at ss_hot and ss_cold, ck312 ran with a period of 5.2 ns instead of 3.2 ns, and the tree's words held 12 and 11 errors. Upsized ring flops brought the period down to 3.6 ns at best.

## Cause

The divide-by-8 was a four-flop Johnson ring of static reset flops on the 2.5 GHz clock. At 1.14 V on slow transistors a flop needs 180 to 230 ps from clock to output and 100 to 190 ps of setup, so the loop of flop, inverter and next flop took 400 to 450 ps against a 400 ps period.

## Fix

Only a divide-by-2 runs at 2.5 GHz now, a true single-phase flop whose own output is its input. A two-flop Johnson ring of the same flops runs at 1.25 GHz from it, and one static flop on the rising edge of the 2.5 GHz clock retimes the ring output into the word clock. Every divider flop is cleared by rst. In the tree bench ck312 runs at 3.2 ns at every corner (see the tree rows).
