# clock bench: ck25 and ck312 run while the 5 GHz clock is still

## Failure

The clock bench (`signoff sim signoff/lane.toml clock --corner CORNER`, schematic, uncommitted working tree,
c2c_ck with its duty restorer) found edges on the trees' clocks whenever the 5 GHz clock was absent. The first
window runs from the supplies' settling (150 ns) to the first clock edge (155.13 ns), the second from 2 ns after
the last clock edge (172.03 ns) to the restart (192.13 ns).

| corner | ck25, first window | ck312, first window | ck25, still | ck312, still | wrong bits in the words after the restart |
|---|---|---|---|---|---|
| tt | 8 | 0 | 28 | 3 | 11 of 24 |
| ss_hot | 6 | 0 | 20 | 2 | no value |
| ss_cold | 4 | 0 | 15 | 1 | 11 of 24 |
| ff_cold | 11 | 0 | 41 | 5 | 11 of 24 |

ck25 swung rail to rail in both windows. The words after the start and the streams after the restart were right
at every corner that gave them. The tt and ss_hot runs had rst_n at 158.24 ns, the cold corners at 158.33 ns. At
ss_hot the release came 48 ps from a falling ck25 edge, so the words had no value, and the run deck stopped at
the restart (see the note on the clock bench's time step). Its figures are read from the tables up to the stop.

## Cause

c2c_ck's duty restorer closes a loop through rfb around three inversions. With the input static, x holds, the
MIM capacitor passes nothing and the loop oscillates by itself (design review, finding R4-4). Before the
release the trees are held, so only ck25 runs. After it the tree's dividers count the extra ck25 edges, and
the word boundary after the restart no longer follows from the edges counted before the stop.

## Fix

c2c_ck now has resistor loads and no restorer. With it (rst_n at 158.33 ns) the bench found no edge at ck25 or
ck312 in either window at any corner, and 0 wrong bits in 3 words after the start. After the restart it found
0 wrong bits in 3 words and in 148 stream bits at tt, ss_cold and ff_cold. At ss_hot the run deck stopped at the
restart, so the words after it have no value there.
