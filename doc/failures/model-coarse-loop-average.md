# Real-number model: loop blind to offset with data in the coarse view

## Failure

In the coarse view, which steps once a bit, the integrator settled at -269 mV with 25 mVppd of PRBS7 at code 32, beyond the window, and moved very little when an offset was added. The fine view and the transistor loop follow an added offset.

## Cause

The loop senses the average of a limited output. With data, an offset moves that average only through the time of the zero crossings, while the level between them stays at the limit. A coarse step samples each bit at its middle, where the output is limited, so the average that it fed the loop had almost no slope against offset.

## Fix

The channel also gives the pad voltage and slope half a bit before each sample, and the coarse view places the zero crossing of the input-referred edge from them. The loop amplifier gives the part of the bit before that crossing the previous bit's level. The integrator now settles at -68 mV at code 32 with 25 mVppd at tt, an input-referred shift of 0.24 mV for PRBS7's one-bit imbalance.
