# Signal detect held off by the chain offset

## Failure

On mismatch samples at trim code 32, signal detect asserted late or not at all. At ss_hot, seed 5 (chain offset -12.6 mV, -132 mV at the stage-2 output) never asserted up to 24 mVppd and seed 4 asserted only above 20 mVppd. At ff_cold, seed 5 never asserted and released at 0 (R3-1 of the design review, schematic).

## Cause

The tap followers and the preamp were DC-coupled to the stage-2 collectors, and the only DC block sat after the preamp. A stage-2 offset of that size switched the preamp pair almost fully to one side, so the signal could no longer steer it. The preamp was one device a side, which added about 6 mV of offset sigma at its input.

## Fix

The preamp bases are now AC-coupled from the followers through cap_cmim, each biased by an rhigh from the mean of the two follower outputs, so they keep the old common mode and see no chain offset. The high-pass lies near 10 MHz, which passes PRBS7 with under 5 % droop over its longest run. The followers are two Nx=1 instances a side, the preamp pair and the rectifier four a side, and the replica eight.

On mismatch samples with the code that the logic's trim search finds, signal detect asserted at 20 mVppd within 15.3 ns and released at 5 mVppd within 9.9 ns on ss_hot samples 2, 3 and 5 and ff_cold samples 1 to 4. The other three samples of that run gave no figure, because an operating point of the chain did not converge at their codes.
