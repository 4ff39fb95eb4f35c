# tree_rst: release two edges late at ss_cold

## Failure

In the tree bench at ss_cold the first word ended 12 samples after the releasing ck25 edge instead of 10, so all four words were wrong. At ss_hot the release had come one edge late in an earlier run.

## Cause

Two paths were each longer than the synchroniser allowed. The clear of both synchroniser flops came from rst_n through two inv2 stages loaded by every flop in the block, so clearb rose 217 ps after rst_n, and the first flop's master was freed after its clock edge. The synchroniser then started one edge late. From the second flop's clock edge to the release flops' input node, the path took 360 ps of the 400 ps period, so a small slowdown cost a second edge.

## Fix, withdrawn

Driving the clear through an inv4 and the complement through an inv2 and an inv4, with a wider slave gate, nand
and nor in the synchroniser flops, let the release flops' input settle 85 ps before their clock edge at ss_hot
in a unit bench, and the tree bench then released on the same edge at tt, ss_cold and ff_cold. At ss_hot it gave
a word boundary of 9, not explained. The whole lane's operating point at tt then failed when its integrator was
started from the model's state (gmin and source stepping and the transient fallback), so this tree_rst was
withdrawn and the release at the slow corners stays open.
