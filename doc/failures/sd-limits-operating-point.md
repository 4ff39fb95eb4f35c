# Signal-detect limit check without an operating point on an ff_cold sample

## Failure

On ff_cold mismatch sample 10, at trim code 43, the sd_limits transient found no operating point from either start. Dynamic gmin, true gmin and source stepping failed, and so did ngspice's transient fallback (circuits of commit b2b4b0c, schematic). A separate `op` of the same deck, meant to hold every node of the transient by `.ic` cards as the lane does, failed in the same way from both starts.

## Cause

The offset loop is closed through its integrator, and a fresh solution of the closed loop far from code 32 is fragile. The trim search met the same on a tt sample, and on this sample the temperature limiting function of an HBT reported a NaN on the way. The trim search's own code sweep, which solves each code from its neighbour, had solved code 43.

## Fix

When both starts fail, the testbench steps the trim search's deck (rx_afe with its loop closed, 30 fF in place of the samplers' data pairs) from code 32 to the sample's code, and the transient holds every node of the last point by `.ic` cards while it solves the samplers, the clock buffer and the synchroniser gates. On that sample the transient then asserted 5.57 ns into the 20 mVppd segment and released 9.84 ns after the step to 5 mVppd, its operating point found by true gmin stepping.

Holding every node at the transient's own operating point in every run was tried first. With the samplers' clock held, tt samples 1 and 9 (present circuits, stage 1 extracted) then stopped at 66 ps and 47 ps with a time step too small in sampler_f's slave latch, and both pass from the plain starts. The held start is therefore kept for a run whose plain starts have failed.

## ss_hot samples 4, 9 and 10: time step too small

In the clean-clone CI runs on commits 8ed613a and 2019971 the limit transient of ss_hot samples 4, 9 and 10
stopped with a time step too small at stage 1's DAC switch (xqs2n) or cascode, from both plain starts and from the
held start above; sample 4 stopped at 4.919 ns from both plain starts, at no corner of its input source. The cause
is not found. Three attempts are recorded in signoff/pending: gear integration, a second start from plain Newton
iterations, and the samplers' clock running in place of held.

A fourth was tried on 2026-12-21: when the held start stops on a time step too small, run it once more with the
time step held to 5 ps (`signoff sim signoff/lane.toml sd_limits --corner ss_hot --samples 10 -j 3`, stage 1
extracted, alongside other simulations on the same cores). Sample 9's held run stopped at 3.323 ns with the same
message, and its 5 ps run had just found its operating point when the bench's 15-minute time-out stopped it.
Samples 4 and 10 were still in the held start's gmin stepping at the time-out. The retry was not kept, because it
gave no value and made the failing samples run into the time-out.

A fifth was tried on the same day on copies of the three failing decks from the clean-clone CI run on commit
ea799dd, with the damped trapezoidal rule in place of gear, run side by side outside signoff. At xmu 0.49 all three
stopped early (samples 4, 9 and 10 at 4.92, 2.82 and 3.32 ns). At xmu 0.3 sample 10 ran through, asserting at
10.0 ns and releasing at 32.9 ns, while samples 4 and 9 stopped at 9.62 and 6.82 ns. It was not kept, because two
of the three samples still give no value and the other 37 samples were not run with it.
