# release sweep: no operating point on some mismatch seeds

## Failure

In the release sweep at ss_hot (`make tree-release-sweep`, schematic, seeds 1 to 41), 9 of the 41 runs found no
operating point: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point
all failed (seeds 8, 10, 11, 19, 22, 23, 32, 33 and 37). At ss_cold it failed on 15 of the first 29 seeds (2, 6,
7, 10, 13, 15, 16, 17, 20, 22, 24, 25, 26, 28 and 29). The sweep's deck holds the tree bench's converters,
tree_rst and four whole trees, with the tree bench's start (rshunt at 1 Gohm, noopiter, a nodeset near the bias
core's solution and zero rise on every HBT thermal node).

With the clock converter that has the duty restorer, the same start converges on ss_hot seeds 8 (by source
stepping), 10, 11 and 19 (by dynamic gmin stepping) and on ss_cold seeds 2, 6 and 7, and it still fails on
ss_cold seeds 10 and 13. These runs used the sweep's own deck with `tran 5p 10p` in place of its transient.

## Cause

The message about a NaN in the HBT temperature limiting function is a symptom. It appears in every run, also in
those that converge (ss_hot seed 1), and in a deck of the bias block and the five CML latches alone, but not in
the bias block alone. The VBIC model is the only one that checks its thermal node for NaN, so it reports a
linear solution that has already overflowed somewhere in the circuit, sets its temperature rise to zero and
lets the stepping go on.

The steppings fail on the trees. At ss_cold seed 10 the bias block, the latches and the five converters
converge in 3 s (true gmin stepping), and with tree_rst in 6 s (source stepping), while the same deck with one
tree and no capture flops fails every stepping. The capture flops are not the cause, because the full deck
without them fails on seeds 10 and 13 as well.

The clock converter's duty restorer closes a dc loop from its output through rhigh to the input of its three
buffer inverters, so at dc the buffer sits at its own threshold and ck25 at mid-rail. At ss_hot seed 1 the
operating point has 0.598 V on ck25 and 0.598, 0.595 and 0.578 V on the restorer's input and the two inner
buffer nodes, and each tree's first clock inverter is half switched (0.35 V on its ckb). Each tree's clock
chain then starts from the high-gain region of its inverters, where the mismatch of each seed decides whether
the steppings find the solution.

## Fix

The trees, tree_rst, the capture flops and their clock root take their supplies (vddt and vrtl) from sources that
rise from 0 to vddl in the first 100 ps of the transient. The operating point then holds only the bias block, the
CML latches and the five converters, and the trees power up held in reset, as they do on the chip while rst_n is
low. With this start the four seeds that had failed found their operating point and passed (present circuits,
schematic): ss_cold seeds 10 and 13 (steps 9 and 12, true gmin stepping), ss_hot seed 8 (step 7, dynamic gmin
stepping) and ff_cold seed 3 (step 2, source stepping), as did ss_hot seed 1 (step 0). The sweep's results with
this start are in the record of sweeps.

Three starts were tried before, on the full deck at ss_cold seed 10 unless named. Holding the restorer's input at
ground during the operating point (`.ic v(xcvk.y)=0`, released by the transient) put ck25 on a rail. It made the
one-tree deck at ss_cold seed 10 converge (source stepping, 17 s) and the full deck at seed 10 converge (source
stepping, 120 s), but the full deck at seed 13 still failed every stepping, so the mid-rail clock was one cause and
not the only one. Source stepping first (gminsteps=0, also on seed 13), rshunt at 100 Mohm and at 10 Mohm, and the
transient operating point alone (gminsteps=0 and srcsteps=0, with and without `.optran 1 0 0 5p 3n 1n`) failed.
So did a nodeset to ground on the master node and the output of every shift and word register flop of the four
trees (also on seed 13).
