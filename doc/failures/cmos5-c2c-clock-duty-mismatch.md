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

The clock converter became its own cell, c2c_ck, and the data converters stay as they were. c2c_ck couples x
through a 6 by 6 um MIM capacitor into the first buffer inverter, and a 0.5 by 5 um rhigh resistor from the
converter's output back to that inverter's input closes a dc loop through the three inverters. The loop holds
the output's mean at the inverter's threshold, so neither the loads' offset nor the buffer's skew sets the duty.

The choice was made on a study deck (one clock and one data converter behind their CML latches, with the tree
inputs as the clock's load), run by hand with the kit's mismatch models and not kept in the project. Without
the fix it reproduced the sweep's spread: ck25 high for 154.0 to 278.6 ps over seeds 1 to 20 at ss_hot, two
more seeds with no clock. Taking the loop from the first inverter's output instead left 195.7 to 253.3 ps with
0.5 by 2.5 um of rhigh, and with 0.5 by 15 um it held 191.1 to 213.8 ps but needed until 6.3 ns to settle, after
the trees' release. With the loop from the output and 0.5 by 5 um, ck25 stayed high for 202.7 to 211.0 ps over
the same 20 seeds at ss_hot, 200.5 to 216.3 ps over 9 seeds at ss_cold and 194.6 to 206.2 ps over 9 seeds at
ff_cold. In the runs whose start was looked at (three seeds at ss_hot and ss_cold, the clock starting at
0.4 ns), the high phase came within 3 ps of its final value by 2.7 ns. Three ss_cold seeds (1, 3 and 10) and one
ff_cold seed (3) gave no operating point in that deck.

The restorer made the clock converter up to 19 ps faster than the data converters at ff_cold, which 13 fF of MIM
on the buffer's middle node takes back (design note "c2c: data and clock converters differ by 24.8 ps at
ss_cold").
