# c2c_ck: resistor loads without the restorer spread ck25's high phase over mismatch

## Failure

The converters with rhigh loads (3 um wide) in place of the diode loads and their cross-coupled pair, and with
no duty restorer in c2c_ck, were run in the converter bench over 10 mismatch samples (`signoff sim
signoff/lane.toml converter --corner CORNER -j 2`, schematic). The loads were 10.5 um long in the ss_hot run
and 10.4 um long in the others.

| corner | load length (um) | matching (ps) | samples over 20 ps | ck25 high phase (ps) | samples outside 195 to 224 ps | worst skew (ps) | ck25 edges while held |
|---|---|---|---|---|---|---|---|
| ss_hot | 10.5 | 12.2 to 26.6 | 4 | 189.6 to 241.8 | 5 | -40.3 to 14.3 | 0 |
| ss_cold | 10.4 | 6.5 to 31.8 | 2 | 183.0 to 241.2 | 4 | -35.7 to 24.5 | 0 |
| ff_cold | 10.4 | 12.5 to 31.6 | 4 | 166.9 to 200.1 | 9 | -19.2 to 35.3 | 0 |

At ss_hot, samples 1, 3, 5 and 8 kept ck25 high for 229.2 to 241.8 ps, around and beyond the 231.7 ps at which
the tree bench lost every word (design note on tree8's high-phase window), and sample 6 for 189.6 ps.
Against each corner's own window (design note on the trees' high-phase window at the other corners) ff_cold lies
inside (154 to 285 ps), and ss_hot and ss_cold lie outside.

## Cause

The clock converter's rise and fall delays now differ by up to 41 ps within a sample (293.5 and 334.6 ps at
ss_hot sample 8, 280.9 and 246.9 ps at ff_cold sample 6), so its duty is again set by the mismatch of its input
stage and output buffer, as before the restorer was added. The devices were not varied one at a time.

## Fix

None in the converter bench. The held clock no longer moves ck25, because the restorer's loop is gone, but
ck25's high phase needs a correction that cannot oscillate when the clock stops (Design review, section Review
of the trained slice, R4-4). The self-biased restorer tried for it was not kept (design note on the self-biased
restorer).
