# Lane operating point did not converge

## Failure

The first lane deck at tt (schematic) failed its operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice's transient fallback ran for more than five minutes without an answer. Decks holding only rx_afe, or rx_afe with the CML deserializer, converged. Once the tree's fix below was in, the same deck still failed at ff_cold until the iteration limits were raised.

## Cause

The tree's latches hold their state on nodes that are isolated by transmission gates, so at DC such a node has no conductance to anything while its gate is off and the matrix is singular. The whole slice also needs more Newton iterations per gmin and source step than the default limits allow.

## Fix

The lane deck sets `rshunt=1e12`, which puts 1 Tohm from every node to ground (at most 2.6 pA at 2.6 V), and `itl1=5000 itl6=500`. The operating point then converges by dynamic gmin stepping at tt, ss_hot, ss_cold and ff_cold.
