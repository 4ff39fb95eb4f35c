# clock bench: time step too small once the clock runs

## Failure

With one transient from zero to the end and steps of 20 ps at most, the clock bench stopped soon after the
clock started (`signoff sim signoff/lane.toml clock`, schematic, uncommitted working tree, c2c_ck with its duty
restorer). At tt it stopped at 155.668 ns and at ss_hot at 155.154 ns, with a time step too small at c2c_ck's
level-shift HBT xq4 in both runs. A short deck from an operating point (clock from 5 ns) stopped at 5.667 ns with
the same limit, whether with KLU or without and with the trapezoidal rule or gear. With the clock source given a
point every 5 ps while it runs, it stopped at 9.068 ns instead, 0.83 ns after the release, at the clock buffer's
and the bias core's HBTs. With steps of 4 ps at most the short deck ran to its end.

With the two decks below, ss_hot still stops 22 ps after the restart edge (192.155 ns), at c2c_ck's xq4 with the
restorer and at demux_b's latch HBT xb3.xq6 with the new c2c_ck, whose level-shift HBTs have no self-heating.
tt, ss_cold and ff_cold run to the end.

## Cause

The npn13G2 self-heating nodes are stiff, as on the lane at ss_hot (design review, finding R4-11). Steps of
20 ps are too long for them once the clock runs, while the still clock and the power-up run with them. At ss_hot
the CML latches that wake at the restart after 20 ns of still clock are stiff even with 4 ps steps.

## Fix

The bench runs two decks. The power-up deck runs from zero to 155 ns with steps of 20 ps at most and writes its
last point. The run deck holds every named node at that point while it finds its start, and runs the clock, the
still period and the restart with the lane's 4 ps steps. The measurement joins the two tables at 155 ns.
The ss_hot stop at the restart is open, and the bench fails there. The same ss_hot run deck with steps of 2 ps
at most, from the same power-up point, ran past the restart to 197 ns with ck25 running again (a hand-edited
copy of the deck, stopped there, so its words after the restart were not checked).
