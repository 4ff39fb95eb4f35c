# c2c: data and clock converters differ by 24.8 ps at ss_cold

## Failure

The tree bench's converter matching (worst over every edge of the pattern, data converters against the clock
converter) is 24.8 ps at ss_cold against the plan's 20 ps; 5.9 ps at tt, 8.9 ps at ss_hot and 5.5 ps at ff_cold
(schematic, `signoff sim signoff/lane.toml tree` at the four corners).

## Cause

The cross-coupled nmos pair cancels three quarters of the diode loads' conductance. At ss_cold, where the nmos
threshold is highest, the loop gain of the pair comes near one, the converters slow down and the clock
converter, with its heavier load and its own duty, drifts from the data converters.

## Attempts, none kept

1. Cross-coupled pair at half the diode width: matching within 7 ps at every corner in the tree bench, but the
   lane's transient operating point at tt, started from the model's integrator state by `.ic`, then failed every
   stepping. Withdrawn.
2. The same half-width pair once more, after the lane's transient start was changed to hold every node at the
   dark operating point: matching 4.9 to 6.8 ps at the four corners, but at ss_hot the shift register's second
   flop took wrong bits and all five words were wrong. The clock converter's rise and fall delays (295 and 325 ps)
   shorten ckfall's high phase, in which the slaves of the shift register must settle (see the note on tree8's
   slave settling at ss_hot). The tree's setup and hold rows did not see it; the word row did. Withdrawn.
3. A pair at 0.6 of the diode width: 23.1 ps at ss_cold, and the same wrong words at ss_hot. Withdrawn.
4. The half-width pair once more after the shift clock's drivers were skewed to keep ckfall's high phase at the
   slow corners (see the note on tree8's shift clock at the crossings): the tree bench's operating point at tt
   then failed every stepping. Withdrawn.

The converter stays as it was, and tree_c2c_match stays open in signoff/pending with its best figure. A fix
needs the matching at ss_cold without a converter whose operating point the benches cannot solve.

## Fix

The clock converter is now its own cell, c2c_ck, with the duty restorer of the design note on the clock
converter's duty under mismatch. The restorer alone made the clock converter faster than the data converters
(by up to 19 ps at ff_cold in a study deck), and 13 fF of MIM on the middle node of its output buffer brings it
back. The data converters are unchanged, so the lane's operating point and the shift register's timing keep the
converters they were solved with. On commit 89459c1 the tree bench (`signoff sim signoff/lane.toml tree`,
schematic) gives a matching of 4.6 ps at tt, 15.8 ps at ss_hot, 8.9 ps at ss_cold, 8.2 ps at ff_cold and 17.6 ps
at X1, and every other tree row is met at the five.
