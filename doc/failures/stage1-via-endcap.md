# Stage 1 array lines ending on their last via

## Failure

The kit's DRC deck reported 41 M2.c1 and 25 V2.c1 violations in the first drawing of the trim array, both the Metal2 endcap enclosure of a via (at least 0.05 um).

## Cause

Each row's Metal2 line was drawn from its first to its last via, with the line's square end 0.12 um beyond the via centre. That leaves 0.025 um of Metal2 beyond the 0.19 um cut, and the deck treats the end of a line as an endcap.

## Fix

The lines run 0.1 um past their end vias, which gives 0.125 um of endcap.
