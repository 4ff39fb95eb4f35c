# tree8: word register loaded too close to the shift updates

## Failure

In the tree bench the word register loaded 86 ps before the next shift-register update at tt and 68 ps after the last one at ss_hot, against 100 ps on both sides.

## Cause

The retiming flop's nor output (0.5 um NMOS) drove the inv4 that clocked the word register, and the word clock took 317 ps from its clock edge at tt and over 500 ps at ss_hot. That path did not grow with the corner as the shift clock's inverter chain did, so no single tap suited every corner.

## Fix

The word clock is now buffered by an inv2, an inv4 and an inv8, and the shift clock and the data each take one more inverter pair, so both sides of the word register hold about the same number of stages. At ss_hot the load now lies 171 ps after the last update and 157 ps before the next one.
