# tree8: words fail within 25 ps of ck25's nominal high phase at ss_hot

## Failure

The converter bench holds ck25's high phase to the window in which the tree works. To find that window, the
deck of the tree bench (`signoff sim signoff/lane.toml tree`, schematic, no mismatch, commit 86041a2) was run
again by hand with a resistor from c2c_ck's y node to vddl or to ground, which moves the restorer's decision
point and so ck25's high phase. Every run is one resistor value.

| corner | resistor | ck25 high phase (ps) | least timing row (ps) | words wrong |
|---|---|---|---|---|
| ss_hot | 50 kohm to vddl | 164.0 | divider slack 79.3 (from 5 ns) | no word load measured |
| ss_hot | 100 kohm to vddl | 184.4 | divider slack 101.8 | 3 of 5 |
| ss_hot | 200 kohm to vddl | 195.2 | divider slack 113.6 | 0 of 5 |
| ss_hot | none | 206.6 | divider slack 126.1 | 0 of 5 |
| ss_hot | 200 kohm to ground | 219.3 | word hold 150.3 | 0 of 5 |
| ss_hot | 140 kohm to ground | 224.6 | divider slack 145.5 | 0 of 5 |
| ss_hot | 100 kohm to ground | 231.7 | word setup 143.9 | 5 of 5 |
| ss_hot | 50 kohm to ground | 256.3 | ckfall stops after 2.4 ns | no word |
| ss_cold | 200 kohm to vddl | 190.7 | divider slack 109.6 | 0 of 5 |
| ss_cold | none | 206.3 | divider slack 126.6 | 0 of 5 |
| ss_cold | 140 kohm to ground | 231.1 | divider slack 153.5 | 0 of 5 |

At 184.4 and 231.7 ps every timing row of at least 100 ps was met (the divider slack only just), yet words were
wrong. The timing figures were taken with the tree's own measurement from 2.5 ns, after the runs' slower
start.

## Cause

A longer high phase of ck25 is a shorter high phase of ckfall, in which the slaves of the shift register
settle, and at 231.7 ps ckfall stayed high for no more than 122.5 ps. At 256.3 ps the eleven inverters of the
shift clock swallowed the pulse. No row of the tree bench measures the slaves' settling, so only the word row
sees it. The cause of the wrong words at 184.4 ps, where ckfall's low phase was 130.6 ps, was not found. The
runs did not vary one device at a time.

## Fix

None in the tree. The converter bench holds ck25's high phase, at each corner, to the farthest values at which
every tree row and word passed there: 195 to 224 ps at ss_hot, and the windows of tt, ss_cold and ff_cold from the
design note on the trees' high-phase window at the other corners. The tree bench's rows should measure the shift
register's settling, so that the timing rows see what the word row sees (listed as open).
