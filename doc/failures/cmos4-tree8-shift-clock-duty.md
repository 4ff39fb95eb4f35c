# tree8: shift register lost bits at the X4 crossing

## Failure

At the crossing of ss transistors, wcs HBTs and bcs passives at 95 C and 2.375 V (X4, run once outside CI with an
edited corner header on the tree bench, schematic), every one of the tree's five words was wrong, with the word
boundary right: the first flop of the shift register took the right bits and the second flop wrong ones.

## Cause

The flops' slaves settle while ckfall is high. ck25 arrives with its low phase shortened by the clock converter
(177 ps at X4), and the eleven inverters of the tree's clock chain shortened ckfall's high phase further, to 135
ps at X4 and 154 ps at ss_hot against 199 ps at tt. The first flop's output then still moved 216 ps after the
rising clock edge, after the clock had fallen, and the second flop's slave was left between the rails.

## Fix, withdrawn

The two inv8 that drive ckfall have a pmos of 12 um and an nmos of 3 um (8 um and 4 um before), so ckfall rises
fast and falls slowly. Its high phase is now 226 ps at tt, 186 ps at ss_hot, 214 ps at ss_cold and 223 ps at
ff_cold, and the tree bench meets every row at the four corners (`signoff sim signoff/lane.toml tree`, schematic)
except the converter matching at ss_cold, which is listed. At X4 the words are right again: setup and hold 198
and 166 ps, word register 180 and 156 ps, release 156 and 240 ps.

With these drivers the tree, the lane at the four corners and the crossings passed in single-bench runs, but in the
clean-clone CI run on commit 5cb6923 the op bench, which holds the whole slice with its trees, found no operating
point at ff_cold (gmin, source stepping and the transient fallback failed). The drivers were put back as they were,
the op bench met its rows at ff_cold again (`signoff sim signoff/lane.toml op --corner ff_cold`), and the wrong
words at X4 stay listed in signoff/pending.
