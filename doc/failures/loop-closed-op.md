# Closed-loop operating point failed on a mismatch sample

## Failure

In the offset testbench, tt mismatch sample 2 (trim code 37) had no operating point with the loop closed. Dynamic gmin, true gmin and source stepping failed, and so did the transient fallback (timestep too small). With the samplers and their clock path as the load of stage 4, the held sweep of the added offset then failed at its first point, -40 mV, on the same sample.

## Cause

A fresh operating point of the closed loop must find the integrator's balance through the whole chain, whose loop gain at DC is in the thousands, while the clamp and the window comparators switch. The sweep over the 64 codes solved the same sample at every code because each point starts from its neighbour's solution, beginning at code 0 with the integrator at its clamp. With the clock held at the pads, a latch that the clock keeps regenerating is bistable and adds a second hard node. A held chain at -40 mV of added offset has every stage switched fully.

## Fix

The closed-loop point at the found code (ef4 output and integrator output) is read from the code sweep. The held sweeps that find the null start at zero added offset and run 6 mV each way, and 30 fF stand in for the sampler data pairs in the offset testbench. The 64-code sweep and both held sweeps of that sample then converged, but the operating point of its data transient at 0.5 mV above the null still failed, and so did a retry 0.1 mV further out. Every failed point named the stage-1 cascode xqcasp1, one of two parallel instances a side, so the fix is not complete. The loop testbench keeps the samplers with a held clock, because it runs only the nominal part.
