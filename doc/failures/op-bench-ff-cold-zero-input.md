# op bench: no operating point at zero input at ff_cold

## Failure

In the clean-clone run of .ci/run on commit 336576d, the op bench found no operating point for its first point
(zero input) at ff_cold. Dynamic gmin stepping, true gmin stepping, source stepping and the transient op all
failed, and ngspice reported that the temperature limiting function received NaN. Every node of the last
iteration was NaN. The second point, with 4 mA of drive, solved by dynamic gmin stepping. The other three corners
solved both points. The same bench had solved ff_cold in the clean-clone run on commit 672c5eb, before the CML
latches lost their self-heating.

## Attempts

Each was run by hand on a copy of the deck that the CI run wrote (schematic, stage 1 extracted), and each failed
in the same way at the zero-input point.

| change to the deck | result |
|---|---|
| plain Newton iterations first, itl1 5000, itl6 500 | every stepping and the transient op failed |
| gmin stepping first, finer source stepping (itl6 500) | the same |
| a nodeset of 0 on all 281 thermal nodes of the slice | the same |
| 1 uA of drive in place of zero (50 uV at the pads) | the same |
| self-heating back on in the CML latches and the converters | the same |
| the overdriven point first, then zero input | the overdriven point solved, the zero-input point failed |

The last two rows show that the latches' self-heating change is not the only cause: the zero-input point is
close to failing at ff_cold whichever way the latches are modelled, as the earlier note on the op bench at
ff_cold with the resistor-loaded converters found.

## Fix

None yet. The four op rows stay open at ff_cold. A sweep of the drive from the overdriven point down to zero, each
point solved from the one before, would reach the zero-input point on a path that starts from a solution. It
needs op_extremes.py to read the sweep's last point from a raw file instead of the printed operating point.
