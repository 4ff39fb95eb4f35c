# Trim sweep: an ff_cold sample with no sweep that solved every code

## Failure

Once a failed trim sweep gave no row to the table, ff_cold mismatch sample 1 lost its trim and gave no value for
any row of the offset bench (`signoff sim signoff/lane.toml offset --corner ff_cold --samples 10 -j 1` on commit
5c3b69e, stage 1 extracted, the rest schematic). The upward sweep had one code and the downward sweep two codes
whose operating point failed dynamic gmin, true gmin and source stepping, while both still wrote 64 rows.

## Cause

A point of a dc sweep that fails every stepping leaves the vectors of the point before it, so its row is not a
solution at that code. Before, the rows of the two failed sweeps were merged into one table, and such a row could
reach the trim search unnoticed.

## Fix

A third sweep runs upward from gmin stepping (noopiter) when both sweeps from the plain Newton start have failed,
and the first sweep that passes gives the whole table. On ff_cold sample 1 it needed gmin stepping at 16 codes,
each of which completed, and the sample then trimmed to code 34 with a residual of 0.122 mV, asserted 5.563 ns
into the 20 mVppd segment and released 10.234 ns after the step to 5 mVppd (`signoff sim signoff/lane.toml offset
--corner ff_cold --samples 2 -j 1`, same netlists, working tree on commit 5c3b69e).
