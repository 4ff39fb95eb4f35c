# Signal-detect limit check without an operating point on an ff_cold sample

## Failure

On ff_cold mismatch sample 10, at trim code 43, the sd_limits transient found no operating point from either start. Dynamic gmin, true gmin and source stepping failed, and so did ngspice's transient fallback (circuits of commit b2b4b0c, schematic). A separate `op` of the same deck, meant to hold every node of the transient by `.ic` cards as the lane does, failed in the same way from both starts.

## Cause

The offset loop is closed through its integrator, and a fresh solution of the closed loop far from code 32 is fragile. The trim search met the same on a tt sample, and on this sample the temperature limiting function of an HBT reported a NaN on the way. The trim search's own code sweep, which solves each code from its neighbour, had solved code 43.

## Fix

When both starts fail, the testbench steps the trim search's deck (rx_afe with its loop closed, 30 fF in place of the samplers' data pairs) from code 32 to the sample's code, and the transient holds every node of the last point by `.ic` cards while it solves the samplers, the clock buffer and the synchroniser gates. On that sample the transient then asserted 5.57 ns into the 20 mVppd segment and released 9.84 ns after the step to 5 mVppd, its operating point found by true gmin stepping.

Holding every node at the transient's own operating point in every run was tried first. With the samplers' clock held, tt samples 1 and 9 (present circuits, stage 1 extracted) then stopped at 66 ps and 47 ps with a time step too small in sampler_f's slave latch, and both pass from the plain starts. The held start is therefore kept for a run whose plain starts have failed.

## ss_hot samples 4, 9 and 10

Their limit transient stopped with a time step too small rather than without an operating point. Its cause, the
attempts and the retry at a 5 ps step are in the design note on the limit transient's NaN stop.
