# Lane: transient operating point failed with the integrator set by .ic

## Failure

The lane started its integrator from the model's with-data state by `.ic` on ctlp and ctln. In the clean-clone
CI run at ss_hot, the transient's operating point then failed every stepping (dynamic and true gmin, source
stepping and the transient fallback) from both starts, the noopiter start and the plain Newton one with raised
limits, and the lane gave no figure at that corner. At tt the same start had worked once and failed with another
tree_rst.

## Cause

With `.ic` the transient's operating point must solve the whole slice with the integrator pulled 65 to 75 mV away
from its dark state, which moves every stage of the chain, from no better start than the bias core's nodeset. At
ss_hot the HBTs' self-heating nodes made the steppings fail. The dark operating point alone, solved by `op`,
converged at every corner.

## Fix

The lane now solves the dark operating point first (lane_op, written as an ASCII raw file), and the transient
deck holds every named node at that solution by `.ic`, so its own operating point only has to settle the devices'
inner nodes. The integrator is moved in the transient instead: a switch ties ctlp to ctln plus the model's
integrator voltage from 1 ps to 0.5 ns and then opens, and the lane prints the integrator voltage it reached
(`integrator_start_mv`). In single-bench runs (`signoff sim signoff/lane.toml lane` at the four corners,
schematic) the transient started at every corner, ss_hot included.
