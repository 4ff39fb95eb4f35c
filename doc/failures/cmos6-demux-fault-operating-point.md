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

Not found. In the clean-clone CI run on commit 2019971 the fault was caught. The demux deck has changed since
then in one place: its clock output now drives the clock converter c2c_ck in place of c2c. c2c_ck has a duty
restorer, a dc loop through its three buffer inverters that holds their input at its threshold. In the release
sweep such a mid-rail clock made operating points harder to find (design note on the release sweep's operating
point).

## Fix

None yet. Holding the restorer's input at ground during the operating point (`.ic v(xcck.y)=0`) was tried on a
copy of the fault's ff_cold deck, and every stepping still failed. The fault stays listed in signoff/pending.
