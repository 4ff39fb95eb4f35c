# Stage 1 substrate ties too close to the load resistors' implant

## Failure

The first drawing of stage 1 gave six pSD.b violations in the kit's DRC deck (pSD space or notch of at least 0.31 um), along the substrate tie above the load resistors and where the side ties met it.

## Cause

The rppd PCell draws its pSD 0.61 um beyond the resistor body. The tie above the loads had been placed by its Metal1 clearance to the resistor heads, which left its pSD 0.03 um from the resistors' pSD. The side ties stopped 0.15 um short of the top tie, so their pSD edges were 0.09 um apart.

## Fix

The top tie sits 0.35 um higher and the vcc rail above it 0.3 um higher, and the side ties stop 0.45 um short of the top tie.
