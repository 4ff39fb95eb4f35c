# Lane: rst_n too close to a ck25 edge at ss_hot

## Failure

In a single run of the lane at ss_hot (schematic) the word check printed no figure: rst_n crossed 97 ps from a
falling ck25 edge, inside the measurement's 100 ps guard, so the edge that releases the trees was not known, and
prbs_word and latency had no value.

## Cause

The release time, 3.2 ns (crossing at 3.225 ns), had been chosen at tt. The falling ck25 edges near it lie at
3.004 ns at ff_cold to 3.125 ns at ss_hot, so the same release time sits at a different distance from them at
each corner.

## Fix

rst_n now rises at 3.24 ns at every corner (crossing at 3.265 ns), 135 to 145 ps from the nearest falling ck25
edge at all four corners, which keeps the same releasing edges as before. The lane then printed its word figures
at every corner (clean-clone CI run on commit 50b4f46).
