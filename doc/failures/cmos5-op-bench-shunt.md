# op bench: no operating point at ff_cold

## Failure

In the clean-clone CI run on commit 5cb6923, with tree8's shift clock drivers skewed, the op bench found no
operating point at ff_cold. With the drivers put back it failed again on commit 64851bc, where at ff_cold the
zero-input point converged and the overdriven point failed dynamic gmin stepping, true gmin stepping, source
stepping and the transient fallback (`signoff sim signoff/lane.toml op --corner ff_cold`, schematic). The log
reported a NaN in the HBT temperature limiting function and left every node that no source fixes at NaN.

## Cause

rshunt was 1 Tohm. While the trees are held in reset, the nodes between two off pmos devices in the stacks of the
single-phase flops of tree8 and tree_rst, and the inner nodes of some nand and nor stacks, are held only by
leakage and 1 pS, far below every other conductance in the matrix at -20 C. As gmin falls, the stepping loses its
way on these nodes. Which corner and which of the two points failed changed with small netlist changes anywhere in
the slice. A nodeset of zero rise on all 277 HBT thermal nodes solved the overdriven point at ff_cold, but with
the skewed drivers the zero-input point then failed there, so it was not kept.

## Fix

rshunt is 1 Gohm in the op bench, at most 2.6 nA a node. Both points now converge in dynamic gmin stepping at tt,
ss_hot, ss_cold and ff_cold, with either shift clock driver and at the X4 crossing on the circuits of commit
64851bc, and with the skewed drivers and stage 1 from its extraction on the present circuits. At ff_cold and zero
input, against 1 Tohm, the largest move of a node outside the stacks was 3.3 mV, on the gate of the offset loop's
hold switch and on the signal-detect filter. With 10 Gohm the bench also converged at tt, ss_cold and ff_cold, but
1 Gohm was kept for margin.
