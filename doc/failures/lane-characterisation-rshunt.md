# Lane characterisation found no operating point with stage 1 extracted

## Failure

With stage 1 simulated from its extraction, the lane bench at tt stopped in the characterisation (`signoff sim signoff/lane.toml lane --corner tt`, commit d45d25d): the char_lane deck's operating point failed dynamic and true gmin stepping and source stepping, from noopiter and from plain Newton iterations, with the trouble reported at a trim DAC switch (xqs2n). ss_hot, ss_cold and ff_cold characterised as before.

## Cause

char_lane copied the lane deck's options, including rshunt at 1 Tohm from every node. The lane needs it for the dynamic nodes of the trees, which char_lane does not hold. A hand run of the same deck with the extraction's capacitors removed failed the same way, and one without rshunt converged at the first gmin stepping, so the extraction's devices and 1 Tohm together leave gmin stepping without a path. With rshunt at 10 Gohm it also converged, and the integrator moved by 0.16 mV.

## Fix

char_lane runs without rshunt. The lane deck keeps it, and its operating point at tt with the extraction converged at the first gmin stepping in a hand run of its lane_op deck. The lane later lowered its own rshunt to 1 Gohm for ss_hot (design note on the op bench's shunt).
