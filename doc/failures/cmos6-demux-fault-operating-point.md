# demux bench: the retime_clock_swapped fault finds no operating point at ff_cold

## Failure

The planted fault retime_clock_swapped (the retime latch's clock pair crossed) is judged by demux_setup_b over the
demux bench's four corners. In the clean-clone CI run on commit c9454b0 its run at ff_cold found no operating
point: dynamic gmin, true gmin and source stepping failed, and the transient operating point had not finished at
the bench's 30-minute time-out, so the fault gave no verdict. The same happened when the faults were run again
alone on the same clean clone (`signoff run signoff/lane.toml --only faults -j 6`, the run at ff_cold still in
its transient operating point after 29.6 minutes). The unpatched demux bench converges at every corner by
dynamic gmin stepping, and its tt, ss_hot and ss_cold runs with the fault converge.

## Cause

The demux deck had no start of its own. Plain Newton iterations from zero overflow an HBT's self-heating node
(ngspice reports NaN in the temperature limiting function), and with the retime latch's clock crossed at ff_cold no
stepping recovered from that state. The change that exposed it was the clock converter c2c_ck as the deck's clock
load, whose duty restorer holds its buffer input at mid-rail; on commit 2019971, before it, the fault was caught.

## Fix

The demux deck now starts like the lane and the offset benches: `.option noopiter` and a nodeset near the bias
core's own solution (iref, the core's base and PMOS gate, vbn and vbnh). On a copy of the fault's ff_cold deck,
dynamic gmin stepping then completed, and setup_b came out at 3.46 and 3.43 ps for the two div2 phases, against
30 ps. The unpatched bench, run at the four corners with `signoff sim signoff/lane.toml demux` on the
working tree, gave the same figures as the CI run on commit c9454b0 at tt, ss_hot and ss_cold, and moved by at
most 0.06 ps at ff_cold.
