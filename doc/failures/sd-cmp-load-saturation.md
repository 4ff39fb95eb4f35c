# Signal-detect comparator pair saturated

## Failure

In the first sd_cmp the input pair's collectors sat at 0.98 V with sig and ref at 1.44 V, so every pair transistor had a base-collector voltage of +0.46 V (unit testbench, DC operating point, tt, schematic).

## Cause

Each collector load was one hv PMOS of w=20u l=2u, which needs a source-gate voltage of about 1.5 V at 100 uA. The load therefore pulled the collectors down to 1 V below vcc less that drop.

## Fix

Each load and its copy is now four hv PMOS of w=20u l=1u in parallel. The source-gate voltage at 100 uA fell to 0.93 V and the collectors sit at 1.57 V, which puts the base-collector voltage at -0.13 V at tt.
