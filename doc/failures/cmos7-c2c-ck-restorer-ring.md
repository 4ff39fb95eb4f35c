# c2c_ck: the duty restorer rings when the clock stops

## Failure

With the 5 GHz clock stopped, c2c_ck oscillated at 1.13 GHz from rail to rail after a 20 mV kick at tt, so the
trees, tree_rst and clk312 ran at a wrong rate whenever the clock was absent. No bench saw it, because every
bench started from the operating point, an unstable equilibrium that holds until the clock starts.

## Cause

The restorer coupled x through a 6 by 6 um MIM into the first buffer inverter and closed a dc loop with rhigh
from the output back to that inverter's input. Around three inversions an RC loop is a ring oscillator as soon
as nothing holds its input.

## Fix

The restorer and the 13 fF MIM on the buffer's middle node are removed. c2c_ck contains the same stages as c2c,
with the input stage of the design note on the input stage's mismatch, and has no loop. A stopped clock leaves
the CML latch at full swing, which holds x and the output at a rail. The clock's delay stays within a few ps
of the data converters' without the MIM, because both converters are now the same circuit.
