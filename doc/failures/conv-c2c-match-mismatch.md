# c2c: data converters' rise and fall skew under mismatch breaks the 20 ps matching

## Failure

The converter bench over mismatch samples (`signoff sim signoff/lane.toml converter --corner CORNER -j 2`,
schematic, converters of commit 86041a2) measures each data converter's delay against the clock converter's of
the same direction over every edge of a PRBS7 period. The matching must stay within 20 ps.

| corner | samples measured | matching (ps) | samples over 20 ps | worst skew, rise less fall (ps) | ck25 high phase (ps) |
|---|---|---|---|---|---|
| ss_hot | 9 of 10 | 17.9 to 38.0 | 8 | -63.9 to 27.6 | 203.1 to 208.0 |
| ss_cold | 10 of 10 | 21.4 to 44.3 | 10 | -75.0 to 50.2 | 200.3 to 212.0 |
| ff_cold | 5 of 10 | 12.9 to 27.3 | 2 | -30.4 to 30.1 | 191.3 to 209.5 |

At ss_hot sample 9 the table had two equal time points (7 printed digits, since raised to 12). At ff_cold
samples 3 and 7 found no operating point (every stepping failed), and samples 8 to 10 were not run. tt was run
without mismatch only, with a matching of 4.3 ps and a skew of -1.7 ps, close to the tree bench's 4.6 ps.

## Cause

The skew column is the worst data converter's mean rising delay less its mean falling delay. The clock
converter's duty restorer holds its own rise and fall delays within 12 ps of each other on every sample, so the
matching, taken direction by direction, follows the data converters' skew (44.3 ps for a skew of -75.0 ps at
ss_cold sample 6). The data converters
keep the input stage whose mismatch spread ck25's high phase before the restorer was added (design note on the
clock converter's duty under mismatch): the minimum-length diode loads, three quarters of whose conductance the
cross-coupled pair cancels, move the crossing of dp and dn, and the push-pull stage and the three inverters turn
that into a difference of rise and fall delays.

The tree samples each bit 200 ps after its edge. A skew of 75 ps moves the rising and the falling edges about
37 ps apart from their mean, one towards the sampling edge before and one towards the edge after. The tree
bench's setup and hold rows have no mismatch samples and do not see this.

## Fix

None in the converter bench, which measures the cells as they are. The data converters need an input stage
whose mismatch does not set the decision point (Design review, section Review of the trained slice, R4-4 and
R4-5).
