# release sweep: no operating point on some mismatch seeds

## Failure

In the release sweep at ss_hot (`make tree-release-sweep`, schematic, seeds 1 to 41), 9 of the 41 runs found no
operating point: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point
all failed (seeds 8, 10, 11, 19, 22, 23, 32, 33 and 37). At ss_cold it failed on 15 of the first 29 seeds. The sweep's deck holds the tree bench's converters,
tree_rst and four whole trees, with the tree bench's start (rshunt at 1 Gohm, noopiter, a nodeset near the bias
core's solution and zero rise on every HBT thermal node). The same start converges on the other seeds and
without mismatch.

## Cause

Not found. Each failed log reports a NaN in the HBT temperature limiting function before the steppings, as the
op bench did with rshunt at 1 Tohm (design note "op bench: no operating point at ff_cold"), so the floating
stack nodes of the single-phase flops are the likely cause. The sweep holds four whole trees where the tree bench
holds one and three loads, so it has about four times as many of these nodes.

## Fix

None yet. The lane's second start (plain Newton iterations with itl1=5000 and itl6=500, no noopiter) was tried
once on seed 8 and had not finished its operating point after 4 minutes, when it was stopped. Each failed run
counts as a failure of the sweep.
