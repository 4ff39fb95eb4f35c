# Stage 1 notch at the DAC inverters' outputs

## Failure

The kit's DRC deck reported twelve M1.b violations (Metal1 space or notch of at least 0.18 um), two at the output of each first inverter of the DAC drivers.

## Cause

The via to the Metal2 line up to the switch base sat on the output strip 0.12 um above the Metal1 line that carries tb to the second inverter. Both belong to tb, but they met only through the 0.16 um drain strip, so the gap between them counted as a notch.

## Fix

The via sits on the tb line itself.
