# lane: a run at ss_hot with 30 mVppd stops at a demultiplexer latch

## Failure

With self-heating off on the converters' level-shift HBTs, the lane at ss_hot with 30 mVppd in place of 25
(`signoff sim signoff/lane.toml lane --corner ss_hot --at vin_mvppd=30`, extracted stage 1 and schematic, commit
3118b61) stopped at 88 ps with a time step too small at demux_b's latch xb3, HBT xq6 of its clock pair, from both
starts. The log shows "The temperature limiting function received NaN" just before the stop. The clock bench stops
at the same device at ss_hot on the restart's first edge (design note on the clock bench's time step).

## Cause

The stiff node is the self-heating node of a CML latch's clock-pair HBT, as it was at the converters' level shift
(design review, finding R4-11). Where it stops depends on small differences between decks: the lane at ss_hot
with 25 mVppd runs through from its first start.

## Fix

None yet. A hand-edited copy of the failing deck with self-heating off on the clock-pair HBTs (xq5 and xq6) of
every cml_latch ran through to 30 ns in 9 minutes at ss_hot. Its bits were not compared, and those devices carry
the latch's whole tail current when on, so their dissipation must be stated and the latches' benches run again
before such a change is made. The open item is listed.
