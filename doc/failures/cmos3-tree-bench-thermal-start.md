# tree bench: operating point lost in the bias core's self-heating

## Failure

With the new tree_rst and c2c, the tree bench at tt failed its operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the log reported a NaN in the HBT temperature limiting function.

## Cause

Gmin stepping drove the self-heating nodes of the bias core's HBTs to NaN, as in the earlier operating-point failure of this bench. Netlist changes far from the bias core were enough to move the stepping onto that path.

## Fix

The bench gives every HBT's thermal node a nodeset of zero rise, in addition to the bias nodeset. The operating point at tt then completes in source stepping. A nodeset on the bias core's thermal nodes alone did not converge.
