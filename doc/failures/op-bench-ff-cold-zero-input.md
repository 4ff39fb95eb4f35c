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
| the overdriven point, then a dc sweep of the drive from 4 mA down to zero in 0.25 mA steps | every step down to 0.25 mA solved from the one before; the last step, to zero, stopped with a time step too small at stage 1's DAC switch xqs2n |

The last two rows show that the latches' self-heating change is not the only cause: the zero-input point is
close to failing at ff_cold whichever way the latches are modelled, as the earlier note on the op bench at
ff_cold with the resistor-loaded converters found.

The sweep shows that the trouble lies at zero input itself, not on the way to it, and it names the same device
as the signal-detect limit transient's NaN stop at ss_hot (design note on that stop), where every device of stage 1
reads NaN. The two may share one cause in stage 1 at zero differential drive.

## Fix

None yet. The four op rows stay open at ff_cold.
