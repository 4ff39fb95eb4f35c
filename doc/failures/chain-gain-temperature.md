# Chain gain falling at high temperature

## Failure

With every tail and follower mirrored from iref alone, the ac testbench gave 38.0 dB from pad to chain output at ss_hot and 45.8 dB at ss_cold (schematic).

## Cause

At a fixed tail current the transconductance of each pair falls as 1/T, and four stages compound it.

## Fix

The bias block now takes most of its current from a delta-vbe core with an rppd resistor, so the tail current follows T/R. The same testbench now gives 40.7 dB at ss_hot and 41.8 dB at ss_cold. The spread between the slow and fast process corners is not removed by this change, because the HBT emitter resistance differs between the wcs and bcs models.
