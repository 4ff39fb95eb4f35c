# Latch swing broke the Vbc limit

## Failure

With the latch swing raised to 0.25 V, the transient of benches/demux.sp at tt showed Vbc up to 0.33 V on the sampler, retime and divider latches, against the limit of +0.3 V.

## Cause

A track or hold transistor that is on has its base at vcc and its collector at the low output level, so its Vbc equals the latch swing. The tail units run about 8 % above 100 uA because their drains sit higher than the reference diode, and the output overshoots at each transition. The measured swing was therefore near 0.29 V for a nominal 0.25 V.

## Fix

The nominal swing of cml_latch is 0.21 V, which gives about 0.23 V measured. The hold capacitor described in cml-sampler-state-loss.md restores the held-state margin that the larger swing had been meant to give. The largest Vbc in the bench at tt is now 0.27 V.
