# Loop bench: code sweep failed at tt with the samplers held

## Failure

In a whole `signoff run` on a clean clone of commit 882b3ae the loop bench at tt stopped in its held-loop sweep of the 64 trim
codes: every stepping failed at code 46 ("timestep too small", reported at stage 1's cascode xqcasp1), and the
sweep with the loop closed failed at code 0, so dac_monotonic, dac_range_tt, fine_range_pos, fine_range_neg and
window_width had no value at tt. Raising itl1 and itl2 to 500 moved the failure to code 60; adding rshunt did not
help. A single operating point at code 59 failed from scratch.

## Cause

The bench loaded stage 4 with the real samplers and held their clock at the pads. A CML latch left in hold by a dc
clock is bistable, and the operating point of the whole deck became ill-conditioned. With 30 fF in place of the
samplers the same operating points converged at codes 0, 30, 45 and 59.

## Fix

The loop bench loads stage 4 with 30 fF, as the offset bench does. Its rows are dc rows of the loop and the DAC,
which the samplers' base currents move by far less than one DAC step; the ac bench keeps the real samplers. The
loop bench then met every row at tt in a single run (`signoff sim signoff/lane.toml loop --corner tt`, schematic)
and at the four corners in the clean-clone CI run on commit 50b4f46.
