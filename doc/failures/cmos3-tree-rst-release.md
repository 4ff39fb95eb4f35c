# tree_rst: release too close to the dividers' edge

## Failure

With the dividers on the falling edge of ck25, the first tree bench at tt released rst 351 ps and rstb 390 ps after the falling ck25 edge, so the divide-by-2 left reset only 44 ps before its next clock edge. After a first speed-up the release landed 39 ps before that edge at ss_hot, and at ss_hot and ss_cold the release flops took sync2 one edge later than at tt.

## Cause

The release went through three clock inverters in tree_rst (119 ps at tt), a static flop whose nor output charged an inv8 (167 ps), the inv8 itself (72 ps) and the tree's own rstb inverter. At the slow corners sync2's rise, the release inputs' fall and the charge of the release flops' input node together took longer than one period.

## Fix

tree_rst now runs on the falling edge of ck25 through one inv8. Each release flop is a single-phase flop with a doubled input stack, fed from sync2 through one shared inv4, and drives rst through an inv8. sync2 and every release flop are cleared by rst_n, so the trees are held at once and released through the synchroniser. In a unit bench of tree_rst with a tree the release input node now settles 23 ps before the release flops' clock edge at ss_hot, the same edge as at ff_cold, which is too little margin under mismatch (see the release sweep).
