# Signal-detect testbench stopped on a time step too small

## Failure

On mismatch sample 2 at ss_hot (trim code 37), the sd testbench stopped at 17.6 ns, during the 20 mVppd segment, with a time step too small in stage 1's cascode (xqcasp1). It ran with the trapezoidal rule (xmu=0.49) and a 20 ps step limit (schematic).

## Cause

The trapezoidal rule rings on the stiff cascode node of stage 1 once the step grows toward its limit. The same deck with a 5 ps limit ran through, as did the nominal runs at all four corners.

## Fix

The testbench uses gear integration with the 20 ps limit. On the failing sample it gave the same edges as the trapezoidal rule at 5 ps (assert 12.412 against 12.416 ns, release 30.128 against 30.125 ns) at the same cost.
