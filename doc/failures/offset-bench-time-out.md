# Offset bench: a retried trim sweep ran past the bench's time-out

## Failure

In the clean-clone CI run on commit 8ed613a, ss_hot sample 8 of the offset bench had not finished after the bench's 10 minutes, so residual_offset and loop_amp_offset had no value for it and the lane configuration failed. ss_cold sample 10 was stopped along with it.

## Cause

The sample's upward code sweep stops at code 28 with a time step too small in a DAC switch of stage 1 (`xqs2n`), after about three and a half minutes in ngspice's transient operating-point fallback. The sweep then runs again from code 63 downward, and that one converges, so the sample takes about nine minutes on an idle machine against four for the others. With every bench of the run sharing the cores, it took longer than ten.

## Fix

The offset bench has 20 minutes a run. The same sample then gave a residual of 0.08 mV at code 30 (`signoff sim signoff/lane.toml offset --corner ss_hot --samples 8`, stage 1 extracted, the rest schematic, 8 minutes 48 seconds).
