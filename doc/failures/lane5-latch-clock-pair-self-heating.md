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

Self-heating is off on all six HBTs of the CML latch (selft=0), with their dissipation stated beside them in the
cell: 0.05 to 0.9 mW for a track or hold device and 0.16 to 1.47 mW for a clock-pair device, averaged over a
running clock and PRBS7 data (demux bench, four corners, with self-heating on, read from the thermal nodes). The
track and hold pairs are included because, with the clock pairs alone changed, the thermal nodes of the track and
hold devices overflowed to NaN in the gmin stepping of the characterisation's deserialiser deck at tt, and its
operating point failed from both starts; with all six off it converged without the NaN.

The demux bench's setup margins grew by 0.9 to 1.7 ps and its hold margins shrank by 0.3 to 0.7 ps at the four
corners. The lane at ss_hot with 30 mVppd then ran through from its first start with no bit or word error
(`signoff sim signoff/lane.toml lane --corner ss_hot --at vin_mvppd=30`), and the lane at tt ran from its first
start with no bit or word error and 17.97 pJ/bit against 17.95 before (`signoff sim signoff/lane.toml lane
--corner tt`). The clock bench at ss_hot ran through and met its rows. All these runs are on the schematic with
stage 1 extracted, on the uncommitted working tree on commit d99af65.
