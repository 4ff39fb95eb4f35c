# c2c: the input stage's mismatch sets the duty and the rise and fall skew

## Failure

The input stage shared by c2c and c2c_ck (hv pmos pair into minimum-length lv nmos diode loads, with a
cross-coupled pair of three quarters of their width) let mismatch set ck25's high phase and the data
converters' rise and fall skew. Over mismatch at ss_hot ck25's high phase spread from 117 to 296 ps in the
release sweep, against the 162 to 244 ps in which the trees passed (design note on the clock converter's duty
under mismatch). The duty restorer that c2c_ck gained for it closed a loop around three inversions and rang when
the clock stopped (design note on the restorer's ring), and the data converters had no correction.

## Cause

The cross-coupled pair cancels three quarters of the load conductance, so the stage is close to latching, and
the threshold mismatch of its four minimum-length devices (about 11 mV each) is amplified about four times at dp
and dn.

## Fix

The diode loads and the cross-coupled pair are replaced by two rhigh resistors of 3 by 10.4 um, whose mismatch
is about 0.9 %, and nothing cancels their conductance. The push-pull mirrors and the output buffer are kept, and
c2c_ck now contains the same stages as c2c with no restorer.

Resistor loads set the common mode of dp and dn by the tail current, which comes from the bias core and rises
with temperature, while the push-pull nmos threshold falls. With rppd loads the clock converter lost its edges
at one end or the other. At ss_cold 1 by 15 um left dp and dn between 0.26 and 0.72 V and x never below 0.54 V,
and 1 by 17 um gave no ck25 either. At ss_hot 1 by 23 um lifted dp and dn to 0.69 to 1.37 V and gave no ck25. Of
the lengths tried only 19 um worked at both. The temperature coefficient of rhigh (-2300 ppm/K) cancels most of
the tail current's rise, so one length serves every corner.

The choice was made on a study deck run by hand outside the project: the four data converters and the clock
converter behind the CML latches of the tree bench, with tree_load copies and tree_rst as their load, 6 ns from
the operating point, the kit's mismatch sections with `.option seed=N`, figures taken from 2 ns on. This table was taken with 3 by 10.5 um, 1 % more resistance
than the cells now carry (design note on the op bench at ff_cold).

| corner | ck25 high phase, nominal | over seeds 1 to 10 | data fall minus rise delay over the seeds | data against clock, worst edge |
|---|---|---|---|---|
| ss_hot | 219.7 ps | 191.3 to 243.6 ps | -14.9 to 40.5 ps | 11.7 to 26.1 ps |
| ss_cold | 212.2 ps | 185.1 to 243.1 ps | -25.9 to 35.4 ps | 6.9 to 32.4 ps |

Without mismatch the converters' delays in the same deck are 267 and 265 ps (clock rise and fall) and 259 ps
(data) at tt, 257 and 244 ps against 251 and 243 ps at ff_cold.

With these cells the tree bench (`signoff sim signoff/lane.toml tree`, schematic, no mismatch) met every row at
the four corners and at X1.

| corner | converter matching | clock rise and fall delay | data delay | least timing row |
|---|---|---|---|---|
| tt | 8.3 ps | 267.9 and 265.9 ps | 259.8 ps | 141.8 ps (divider slack) |
| ss_hot | 8.2 ps | 302.7 and 319.9 ps | 306.1 ps | 137.7 ps (divider slack) |
| ss_cold | 2.5 ps | 318.1 and 328.5 ps | 323.8 ps | 131.1 ps (divider slack) |
| ff_cold | 6.9 ps | 259.0 and 245.1 ps | 248.2 ps | 131.4 ps (release hold) |
| X1 (ss_cold, 2.625 V, 1.26 V) | 1.8 ps | 288.3 and 287.9 ps | 287.6 ps | 137.8 ps (divider slack) |

## Still open

The spread of ck25's high phase over mismatch is less than half of the old stage's, but it is not inside 20 ps
of nominal, and it crosses the converter bench's window of 195 to 224 ps. Without mismatch the high phase in the
tree bench is about 186 ps at ff_cold and 217 ps at ss_hot, so the window is missed at ff_cold before any
mismatch. At ss_hot the edge at x crossed half the supply about 70 ps after dp and dn crossed, when dp had
settled to 0.8 of its 0.88 V, so a level error at dp or dn moves the edge several times more than its share of
the crossing slope would. With rppd loads of 1 by 15 um, a level-shift error of
15 mV at the pmos gates (seed 6, about 2.5 times the kit's 10 % HBT area sigma over four devices) moved the
clock's rising edge by 27 ps.

These variants were tried in the same deck at ss_hot and not kept:

| variant | seeds | result |
|---|---|---|
| rppd loads 1 by 15 um, the stage as built otherwise | 1 to 10 | high phase 179.9 to 235.6 ps, nominal 209.4 ps |
| the same with four HBTs in parallel for each level-shift device | 1 to 10 | 157.3 to 235.3 ps |
| the same with the push-pull mirrors and the first inverter twice as wide | 1 to 10 | 165.0 to 205.5 ps, nominal 188.6 ps, no ck25 at ss_cold |
| mirror 1 to 1 | 0 and 6 | nominal 264.6 ps, seed 6 25 ps shorter |
| pmos from vdd to the mirror node, gate on dn | 0 and 6 | nominal 232.9 ps, seed 6 25 ps shorter |
| mim from dp to the mirror node, mirror 1 to 1 | 0, 6 and 9 | nominal 244.5 ps, seed 6 36 ps longer |
| a second push-pull for the complement, cross-coupled inverters between the two | 0, 6, 8 and 9 | 33 to 67 ps slower, ck25 lost or broken on three of the five mismatch runs |
| complementary push-pull (pmos on dp and dn, nmos mirror) | 0 | no ck25 at ss_hot and ss_cold |
| 500 ua tail with 2.4 kohm loads | 0, 2 and 6 | nominal 185.4 ps, seed 6 25 ps shorter |
