# Stage 1 sum nodes loaded by their long tracks

## Failure

The first extraction of stage 1 gave 40.9 fF of wiring on sump and 39.8 fF on sumn, 21.6 fF of it between the two, against the 4 fF a side that the schematic had assumed. The ac testbench at tt with the extracted stage 1 in place of its schematic (hand run) gave 42.5 GHz for stage 1 against 50.7 GHz from the schematic. With only the wiring of sump and sumn kept in the extraction it gave 44.7 GHz.

## Cause

The two nets ran as Metal2 tracks 0.3 um apart, between the cascode and input rows of the core and again along the 94 um row of DAC switch pairs, joined by Metal3 lines down the sides of the core.

## Fix

The tracks in the core lie 3.6 um apart. Those over the switch row lie 2.2 um apart on Metal4, joined to the core by Metal5 lines over the input row and the tail. The extraction gives 21.6 fF on sump and 21.1 fF on sumn, 3.7 fF of it between them, and the same run gives 43.6 GHz at tt (45.4 GHz with only the sum nodes' wiring kept). The remaining loss is mostly capacitance to ground along the switch row, which is as wide as its fourteen switches.
