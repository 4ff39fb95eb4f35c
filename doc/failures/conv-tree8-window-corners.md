# tree8: ck25 high-phase window at tt, ff_cold and ss_cold

The converter bench holds ck25's high phase inside the window in which tree8 passes every timing row and every
word. That window was first measured at ss_hot and ss_cold (design note on tree8's words failing within 25 ps of
ck25's nominal high phase at ss_hot). This note gives it at tt and ff_cold, and brackets the ss_cold window with
failing runs.

## Method

The deck that `signoff sim signoff/lane.toml tree --corner CORNER` writes for commit 86041a2 (schematic, no
mismatch, c2c_ck with its duty restorer) was run by hand in ngspice 45 with one resistor from the restorer's node
y (xdeser.xcvk.y) to vddl or to ground. A resistor to vddl moves the restorer's decision point so that ck25's
high phase becomes shorter, and one to ground makes it longer. The resistor belongs to this experiment only and
is not part of the design. At tt and ff_cold the first run had no resistor.

Every run was judged with the tree bench's own measurement (tools/treemeasure.py with the run's log), with edges
before 2.5 ns left out because some runs start more slowly. A run passes when every timing row of the tree bench
is at least 100 ps and no checked word is wrong. The converter's matching row is not judged, because the resistor
itself unbalances c2c_ck's rise and fall delays. The high phase of ck25 is taken at half of vddl, as the least
and greatest value over the cycles from 5 to 21 ns.

## Results

| corner | resistor | ck25 high phase (ps) | least timing row (ps) | words wrong |
|---|---|---|---|---|
| tt | 25 kohm to vddl | 149.3 | divider slack 91.2 (word hold 91.4) | 0 of 5 |
| tt | 50 kohm to vddl | 173.3 | divider slack 116.2 | 0 of 5 |
| tt | 100 kohm to vddl | 186.9 | divider slack 130.0 | 0 of 5 |
| tt | none | 202.6 | divider slack 145.9 | 0 of 5 |
| tt | 100 kohm to ground | 219.3 | divider slack 162.7 | 0 of 5 |
| tt | 50 kohm to ground | 234.9 to 235.0 | retime setup 158.3 | 0 of 5 |
| tt | 25 kohm to ground | 266.6 to 266.8 | retime setup 124.7 | 0 of 5 |
| tt | 20 kohm to ground | 283.7 to 284.0 | word setup 76.0 | 5 of 5 |
| tt | 15 kohm to ground | 314.1 to 314.5 | no figure, ckfall stops after 2.2 ns | no word |
| ff_cold | 12 kohm to vddl | 135.5 to 135.7 | no figure, rst_n rises 96 ps from a falling ck25 edge | no figure |
| ff_cold | 15 kohm to vddl | 146.0 to 146.2 | no figure, rst_n rises 100 ps from a falling ck25 edge | no figure |
| ff_cold | 18 kohm to vddl | 153.2 to 153.4 | divider slack 112.0 | 0 of 5 |
| ff_cold | 25 kohm to vddl | 164.0 to 164.2 | divider slack 122.9 | 0 of 5 |
| ff_cold | 50 kohm to vddl | 179.8 to 180.0 | release hold 131.7 | 0 of 5 |
| ff_cold | none | 200.2 to 200.3 | release hold 131.9 | 0 of 5 |
| ff_cold | 100 kohm to ground | 211.6 to 211.7 | release hold 131.9 | 0 of 5 |
| ff_cold | 50 kohm to ground | 222.1 to 222.2 | release hold 131.9 | 0 of 5 |
| ff_cold | 25 kohm to ground | 241.9 to 242.0 | release hold 132.0 | 0 of 5 |
| ff_cold | 12 kohm to ground | 285.6 to 285.9 | retime setup 107.1 | 0 of 5 |
| ff_cold | 10 kohm to ground | 305.7 to 306.2 | retime setup 83.9 (word setup 87.9) | 0 of 5 |
| ff_cold | 8 kohm to ground | 344.5 to 345.6 | no figure, ckfall stops after 1.7 ns | no word |
| ss_cold | 100 kohm to vddl | 176.0 to 176.3 | divider slack 93.4 | 5 of 5 |
| ss_cold | 100 kohm to ground | 240.9 to 241.2 | word setup 131.1 | 5 of 5 |

The nominal runs give the figures of the tree bench at tt (202.6 ps, divider slack 145.9 ps). At tt and ff_cold
the divider slack falls by about 1 ps for each picosecond by which the high phase is shortened, and the retiming
setup by about 1 ps for each picosecond by which it is lengthened. At 314.1 ps (tt) and 344.5 ps (ff_cold) ck25
is low for no more than 86 and 55 ps, the shift clock ckfall stops within the first 2.2 ns, and the tree's reset
is never released. At 135.5 and 146.0 ps (ff_cold) the measurement refused the runs because the bench's reset
release fell within 100 ps of a falling ck25 edge, so their rows were not judged and they count as failures.

At tt the words fail together with the word setup row (283.7 ps). At ss_cold they fail on the long side while
every timing row is at least 131 ps (240.9 ps). The earlier note traced the same failure at ss_hot to the
settling of the shift register's slaves, which no row of the tree bench measures.

## Window

The window at each corner runs between the farthest high phases at which every tree row and every word passed.
The ss_cold limits that passed come from the earlier note (190.7 and 231.1 ps). At ff_cold the short end is
bounded by runs that could not be judged, so no failing row was seen there.

| corner | nominal (ps) | window (ps) | failed below (ps) | failed above (ps) |
|---|---|---|---|---|
| tt | 202.6 | 173.3 to 266.8 | 149.3 | 283.7 |
| ff_cold | 200.2 | 153.2 to 285.9 | 146.0 | 305.7 |
| ss_cold | 206.3 | 190.7 to 231.1 | 176.0 | 240.9 |
| ss_hot | 206.6 | 195.2 to 224.6 | 184.4 | 231.7 |

The ss_hot window (from the earlier note) is the narrowest and lies inside each of the others, so it remains the
one that the converter bench holds.
