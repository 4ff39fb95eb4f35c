# Trim DAC dummy above the model's vce_max at ff_cold

## Failure

The op testbench gave 1.625 V collector-emitter voltage on xqdummy in trim_dac at ff_cold with zero input, and 1.675 V with the 4 mA drive (schematic). The limit is 1.6 V, the model's vce_max, and it holds for a device that is off.

## Cause

The dummy balances the fixed unit's collector load on outn, and its base and emitter were tied to ground. Its collector sits on sumn, which is one base-emitter drop below vcas and reaches 1.68 V at ff_cold, so the whole of that voltage stood across the idle device.

## Fix

The dummy's base and emitter now sit on efix, the fixed unit's emitter, which is about 0.45 V above ground. The dummy stays off and keeps the same collector load, and its collector-emitter voltage now matches the fixed unit's own. The op testbench gave 1.18 V at ff_cold and 1.08 V at tt (both with the drive, schematic).
