# Lane transient stalled at ss_hot

## Failure

The lane at ss_hot (schematic) stopped 69 ps into the transient with "timestep too small", reported on a sampler latch HBT with the trapezoidal rule and on a stage-1 cascode HBT with gear. Short runs to 1.5 ns reproduced it with reltol at 1e-3 and with looser abstol and vntol.

## Cause

The undamped trapezoidal rule rings on the self-heating HBT model at 95 C once the first clock edge arrives, and the step control then shrinks the step without end. Gear at second order did not settle it either.

## Fix

The lane deck integrates with the trapezoidal rule slightly damped (`xmu=0.49`). The 1.5 ns check at ss_hot then ran through, and the full lane at tt gave the same bit, word and eye figures as before (eye height 575 mV against 577 mV).
