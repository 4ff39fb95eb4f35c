# op bench: no operating point at ff_cold with the resistor-loaded converters

## Failure

With rhigh loads of 3 by 10.5 um in c2c and c2c_ck and self-heating off on their level-shift HBTs, the op bench
(`signoff sim signoff/lane.toml op --corner ff_cold`, schematic) found no operating point for its first drive
polarity. Dynamic gmin stepping, true gmin stepping, source stepping and the transient start all failed, with
"the temperature limiting function received NaN" during gmin stepping and the last trouble at stage 1's DAC
switch xqs2n. The tree bench ran at every corner with the same cells.

## Cause

The op bench goes straight to gmin stepping from a nodeset on the bias core, and its path through the stepping
passes near an overflow of stage 1's thermal nodes. The converters change that path without being part of the
fault. With the same cells and self-heating on the converters' HBTs, with rppd loads of 1 by 19 um, or with rhigh
of 3 by 10.4 um, the op bench solved at ff_cold and gave the figures of the unchanged slice (vce 1.4548 and
0.675 V, vbc 0.1907 V, tail vds 0.4089 V), so the margin of the bench's own start is small.

## Fix

The loads are 3 by 10.4 um of rhigh, 1 % less resistance than the cut that failed. The op bench then solved at
every corner. The thermal overflow on stage 1 during gmin stepping is left open: a nodeset on stage 1's thermal
nodes, as the tree bench has for the bias core and the converters, would take the start away from it.
