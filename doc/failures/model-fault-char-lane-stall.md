# Characterisation: the lane deck stalls with stage 2 to 4's loads drawn short

## Failure

The planted fault la_stage_load_short runs the model bench at the four corners. In the clean-clone CI run on
commit c9454b0 its run at ss_cold had not finished after the bench's 30 minutes, so the fault gave no verdict.
The characterisation had written every file up to the deserializer deck and nothing after it. The characterisation's
lane deck (char_lane) had printed its operating point and no transient data, and when it was run again alone
from that run folder it had not ended after 10 minutes, against about 2 minutes unpatched.

## Cause

The damped trapezoidal rule (xmu 0.49) at reltol 1e-4 shrinks its step without end on the patched stages at
ss_cold. Its first 0.6 ns did not finish in 10 minutes, while gear took 37 s for them, the trapezoidal rule at
xmu 0.3 took 34 s and the same rule at reltol 1e-3 took 49 s.

## Fix

char_lane runs its transient at reltol 1e-3, as the transistor lane now does. The patched deck then ran its
whole 3.3 ns alone in 85 s, and the fault's model bench at ss_cold (`signoff sim signoff/lane.toml model
--corner ss_cold` on a patched copy of the working tree) finished its characterisation in 6.5 minutes.
