# tree_rst: release two edges late at ss_cold

## Failure

In the tree bench at ss_cold the first word ended 12 samples after the releasing ck25 edge instead of 10, so all four words were wrong. At ss_hot the release had come one edge late in an earlier run.

## Cause

Two paths were each longer than the synchroniser allowed. The clear of both synchroniser flops came from rst_n through two inv2 stages loaded by every flop in the block, so clearb rose 217 ps after rst_n, and the first flop's master was freed after its clock edge. The synchroniser then started one edge late. From the second flop's clock edge to the release flops' input node, the path took 360 ps of the 400 ps period, so a small slowdown cost a second edge.

## First fix, withdrawn

Driving the clear through an inv4 and the complement through an inv2 and an inv4, with a wider slave gate, nand
and nor in the synchroniser flops, let the release flops' input settle 85 ps before their clock edge at ss_hot
in a unit bench, and the tree bench then released on the same edge at tt, ss_cold and ff_cold. At ss_hot it gave
a word boundary of 9, not explained. The whole lane's operating point at tt then failed when its integrator was
started from the model's state (gmin and source stepping and the transient fallback), so this tree_rst was
withdrawn and the release at the slow corners stays open.

## The boundary of 9 at ss_hot

The tree bench's word check counted the word boundary from the index of the releasing ck25 edge among the ck25
edges, and used that index among the tree's sample edges (ckfall). At ss_hot the clock chain to ckfall is longer,
so the recorded ckfall edges start one ck25 edge later than the ck25 edges, and the count came out one short: the
withdrawn tree_rst, which released on the third edge at every corner, read 9 there, and the old one, which
released a whole edge late at ss_hot, read 10 and passed. tools/treemeasure.py now takes the sample edge from the
stream map of each ckfall edge to its ck25 source (release_sample, with a test of sample edges that start one
ck25 edge late).

## Fix

Both synchroniser flops are now single-phase flops like the release flops, the clear comes from one inv4, and
sync2 drives go's inv4 alone: sync1 rises on the first edge after rst_n's release, sync2 on the second, and the
release flops take the third. In the tree bench (signoff sim ... tree at tt, ss_hot, ss_cold and ff_cold, with the
mended word check) the release flops' reset ends after the third falling ck25 edge at every corner, the word
boundary is 10 and every word matches; the release setup slack is 156 ps at ss_hot and the hold slack 131 ps at
ff_cold (schematic).
