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
At ss_hot the run deck still stopped at the restart, and these runs of it, from the same power-up point with
the new c2c_ck, were tried:

| run deck | result |
|---|---|
| steps of 2 ps at most (a hand-edited copy) | past the restart, stopped at 197 ns with ck25 running again |
| without KLU (a copy) | stopped at 192.155 ns, xb3.xq6, "temperature limiting function received NaN" |
| gear in place of the damped trapezoidal rule (a copy) | the same stop |
| the trapezoidal rule damped at xmu 0.3 (a copy) | stopped at 155.155 ns, xb3.xq6 |
| the clock held high from one period later (a copy, rhigh loads 10.5 um long) | ran to the end in 8.2 minutes |
| the clock held high from the last rising edge of the run (the bench, rhigh loads 10.4 um long) | stopped at the restart's first edge, 192.055 ns, xb3.xq6 |

The NaN comes from the self-heating of the demux latch's clock-pair HBT that turns on at the restart after
20 ns off, and no integration setting removed it. Where the stop falls depends on small differences of the deck,
as the lane's did at ss_hot before the converters' level-shift HBTs lost their self-heating (design review,
finding R4-11).

Self-heating is now off on the clock-pair HBTs of every CML latch, with their dissipation stated in the cell
(design note on the latches' clock-pair self-heating). With that change the bench ran through at ss_hot and met
all ten of its rows, with no edge at ck25 or ck312 before the clock or while it was still, and 148 bits and three
words right after the restart (`signoff sim signoff/lane.toml clock --corner ss_hot`, schematic, uncommitted
working tree on commit d99af65).
