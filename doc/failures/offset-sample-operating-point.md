# Mismatch-sample benches: operating point did not converge

## Failure

On some mismatch samples the offset and sd_limits benches stopped on a failed operating point, each time in stage 1's cascode (`xafe.xchain.xstage1.xqcasp1`). The trim table's code sweep failed at ss_hot samples 4 and 6 of the offset bench (codes 4 and 42) and at ss_hot samples 1 and 4 of sd_limits (codes 38 and 4). The data transient of the offset bench failed at tt sample 2, 0.5 mV above the null, and the signal-detect transient of sd_limits failed at ff_cold sample 5 (code 58). Dynamic gmin, true gmin and source stepping all failed, and the transient fallback stopped with a time step too small.

## Cause

An HBT's self-heating node overflowed while the operating point was sought (the log reports a NaN in the temperature limiting function), and gmin and source stepping then started from that state. The message appears in converged runs too, so it is a hazard rather than a failure by itself. The sd deck also raised itl1 and itl6, which let the iterations wander further.

## Fix

Every deck of these benches has the tree bench's nodeset near the bias core's own solution (iref, vbn, vbnh and the core nodes qbase and pcore) and the default iteration limits. Neither way of starting converged on every sample. Going straight to gmin stepping (noopiter) cured the failed cases but failed the code sweep at tt sample 2, code 46, and that sample's null sweep, while the plain Newton iterations failed the same sample's data transient. A nodeset on vcas made both worse.

The dc sweeps (the code table and the null sweeps) therefore start with the plain Newton iterations, and the transients (data and signal detect) with noopiter. A run whose analysis fails is repeated once from the other start, and the code sweep still retries a failed code from code 63 downward. A run that fails from both starts fails the sample. Note that a failed start costs about three CPU minutes, spent in ngspice's transient operating-point fallback before it gives up.
