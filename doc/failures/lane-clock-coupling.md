# Lane clock held off by its coupling capacitors

## Failure

In the second lane run at tt (schematic) the differential clock at the latch clock pairs stayed between 0 and +0.4 V and never crossed zero. The 2.5 GHz CMOS clock stopped after about 11 ns and the bit comparison found no samples.

## Cause

The bench fed the 5 GHz clock through 100 nF a side. The operating point charged each capacitor to the pulse source's value at time zero, which is one end of its swing, so the clock at the pads kept an offset of half its swing for the whole run.

## Fix

The clock source is DC-coupled through 50 ohm a side, with its common mode at the clock termination's tap (0.725 vcc), as in the demux bench. The clock then crosses symmetrically from the first edge.
