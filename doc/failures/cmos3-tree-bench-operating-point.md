# tree bench: operating point did not converge

## Failure

After the tree8 changes, the tree bench stopped at tt and at ff_cold with gmin stepping and source stepping failed, and the log named an HBT of the bias core. Earlier netlists that differed by one inverter pair converged, and a supply ramp with uic left the bias core in its zero-current state.

## Cause

The plain Newton iterations at the start of the operating point wandered far enough for an HBT's self-heating node to overflow (the log reports a NaN in the temperature limiting function), and gmin and source stepping then started from that state. Raising itl1 and itl6, as the lane does, let them wander further.

## Fix

The bench sets noopiter, so the operating point goes straight to gmin stepping, leaves the iteration limits at their defaults, and gives a nodeset near the bias core's own solution (vbn, vbnh, iref and two core nodes). Without the nodeset ss_cold still failed. With both, the operating point converges at every corner, in dynamic gmin stepping or, at ff_cold, in source stepping.
