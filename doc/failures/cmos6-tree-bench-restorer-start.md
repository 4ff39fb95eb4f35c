# tree bench: runt clock pulses while the clock converter's restorer starts

## Failure

With c2c_ck in place, the tree bench at X1 (`signoff sim signoff/lane.toml tree --corner ss_cold --at vdd=2.625
--at vddl=1.26`, schematic) gave no value for any row. Its measurement stopped with "the clock edge at 1.236 ns
has no source edge".

## Cause

The restorer's capacitor starts from the operating point, where x sits at a rail. Until it has charged, ck25
misses cycles and gives short pulses (low at half the supply from 0.79 to 1.54 ns, then high for 121 ps), and the
tree's ckfall toggled at 1.236 ns on a pulse that stayed short of half the supply at ck25. The word check mapped
every ckfall edge from the start of the run to a ck25 edge, so the runt had nowhere to go. The trees are held in
reset until 2.3 ns, so these edges carry no data.

## Fix

The word check takes only the sample edges after the bench's settling time (2 ns), as the converter delays already
did. The X1 run then met every tree row, with ck25 high for 183 ps at the release and a matching of 17.6 ps.
