# c2c: clock converter's duty spreads under mismatch and stops the trees

## Failure

In the release sweep at ss_hot (`make tree-release-sweep`, schematic, one mismatch seed a release position), 8 of
the 32 runs that found an operating point stopped with no word clock: in 3 of them tree_rst never released the
trees, in 5 one or all trees left reset and their ck312 never toggled. A ninth run released all four trees on the
same edge, but one tree's first ck312 rise came 309 ps and its first word load 226 ps after the other trees'. The
other 23 runs passed, with the trees' ck312 edges within 69.3 ps of each other. At ss_cold, over the first 29
positions, ck25 stopped toggling on seed 4, the trees stopped on seeds 11 and 14, and on seed 5 two trees divided
by more than 8 (ck312 high for 1112 and 985 ps).

## Cause

ck25's high phase, 218 ps without mismatch at ss_hot, ranged from 117 to 296 ps over the seeds. Every run with a
high phase of 252 ps or more (low phase of 148 ps or less) failed, as did the one at 117 ps. The runs that passed
lay between 162 and 244 ps. At ss_cold the failing runs had 130, 256 and 316 ps, and the passing ones 178 to
246 ps. A run of seed 7 with the converter's inner nodes saved (same deck, 3 ns) showed a CML
input duty of 201.5 ps against 201.2 ps without mismatch, so the bench's driving latch is not the cause. In the
converter, dn swung from 0.31 to 1.08 V and dp from 0.52 to 1.11 V (0.43 to 1.07 V on both without mismatch).
The cross-coupled pair cancels three quarters of the diode loads' conductance, so the mismatch of these
minimum-length devices is the likely source of that imbalance (the devices were not varied one at a time). The dp and dn crossing moved the high phase from 198 to
174 ps, and the push-pull stage and the three output inverters, whose shorter phase no longer reaches the rails,
widened the error to 297 ps at ck25.

## Fix

None yet. The release sweep stays listed in signoff/pending. A fix must hold ck25's duty over mismatch at
ss_hot, for example with a converter stage that does not rely on the near-latching load, or a duty restorer
ahead of the trees.
