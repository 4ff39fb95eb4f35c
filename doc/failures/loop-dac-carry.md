# Trim DAC step short at the major carry

## Failure

The first trim_dac was monotonic, but its step from code 31 to 32 was 0.75 LSB at tt and 0.70 LSB at ss_hot and ss_cold, with smaller shortfalls at the carries into codes 8, 16 and 48 (benches/loop.sp, schematic).

## Cause

Every bit's switch pair has its bases on vdd, so the emitter node of a bit sits one base-emitter drop below vdd at that bit's current. The 32-unit bank runs its npn at 32 times the current of the LSB, so its source drains sat about 0.1 V lower, and channel-length modulation left those units about 1 % short of the lower bits. At the major carry this error is 32 units against 31 and takes a quarter of the step.

## Fix

Each bit below the MSB, and the fixed unit, has an rppd resistor between its switch emitters and its sources, sized so that the drop equals the difference in base-emitter voltage (13 kohm for the LSB down to 190 ohm for bit 4). Every source drain now sits within 3 mV of the MSB bank at tt. The steps lie between 0.99 and 1.01 LSB at tt and the difference at code 32 is below 0.01 mV input-referred. Since the drops scale with the PTAT share of the unit current as the base-emitter differences scale with temperature, the match holds over the corners.
