# tree8: skewed shift clock drivers put back for the X4 crossing

## Failure

At X4 (ss transistors, wcs HBTs, bcs passives, 95 C, 2.375 V) all five of the tree's words were wrong, because
ckfall's high phase was too short for the slaves of the shift register to settle (design note "tree8: shift
register lost bits at the X4 crossing"). Skewed ckfall drivers mended it, but were withdrawn after the op bench
found no operating point at ff_cold in the clean-clone CI run on commit 5cb6923.

## Cause

The lost operating point came from the benches' 1 Tohm shunt, not from the drivers, because on commit 64851bc,
with the drivers withdrawn, the op bench failed at ff_cold as well (design note "op bench: no operating point at
ff_cold").

## Fix

The two inv8 that drive ckfall are skewed again, with a pmos of 12 um and an nmos of 3 um, and the op and tree
benches set rshunt to 1 Gohm. ckfall's shortest high phase over the tree bench, at half supply, is 219.5 ps at tt,
169.9 ps at ss_hot, 200.7 ps at ss_cold, 220.7 ps at ff_cold and 150.4 ps at X4 (193.0 ps at tt with the plain
drivers). In the tree bench (`signoff sim signoff/lane.toml tree`, schematic) every word is right at the four
corners, the least timing slack is 128.3 ps (divider, ss_cold), and every row is met except the converter matching
at ss_cold, 24.8 ps, which stays open. At X4, on a copy of the ss_hot run folder with the resistor and capacitor
sections exchanged, the words are right with setup and hold of 197.9 and 165.6 ps, word register 180.1 and 156.4
ps, release 156.2 and 239.5 ps and a converter matching of 6.8 ps. The op bench meets its rows at the four
corners. The lane (`signoff sim signoff/lane.toml lane`, stage 1 from its extraction) meets its rows at tt,
ss_cold and ff_cold with every bit and word right. At ss_hot the lane's operating point needed its second start,
and its transient stopped at 90 ps on a time step too small, both with either ckfall driver. The transient's
second start did not finish within the bench's 60 minutes. A hand run of the same lane decks at ss_hot with rshunt
at 1 Gohm converged at once and gave 0 errors in 127 bits and 56 word bits, with eye margins of 51.8 and 39.0 ps.
