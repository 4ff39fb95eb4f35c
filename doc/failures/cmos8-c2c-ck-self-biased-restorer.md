# c2c_ck: a self-biased restorer narrows ck25's high phase but loses a cycle at a restart

## Failure

Without a restorer, the clock converter's duty was set by the mismatch of the shared input stage, and ck25's
high phase spread from 189.6 to 241.8 ps at ss_hot and from 166.9 to 200.1 ps at ff_cold in the converter bench
(design note on the resistor loads without the restorer), against the trees' window of 195 to 224 ps at ss_hot.
With the restorer described below the spread over mismatch is less than half. On the same sample ss_hot still
sits 13 to 26 ps above ff_cold, which the trees' wider window at ff_cold (154 to 285 ps, design note on the trees'
high-phase window at the other corners) takes, and one ss_hot sample touches the top of its window. Converter
matching is not improved, because it is set by the data converters' own skew.

## Design

x reaches the first buffer inverter (node y) through a MIM capacitor (cac, 5 by 5 um). rhigh from that
inverter's output xb back to y (rfb, 0.5 by 5 um) biases it at its own threshold, so a long high phase at xb
pulls y's mean down and shortens it. rhigh from x to y (rdc, 0.5 by 10 um, twice rfb) carries x's level to y
while x is still. The loop holds a single inversion and no other feedback, so when the clock stops it settles
to a static point instead of ringing. The output stages and every port are unchanged.

While the clock is still, rdc pulls y to x's side of the threshold and the inverter, whose own feedback is half
as strong, holds xb clear of the next inverter's threshold. The table gives xb in the study deck below (sample
1) before the clock starts, with x low, and at the end of the held clock, with x high. The threshold of the next
inverter (3 um nmos, 9 um pmos) is taken from a dc sweep at the corner without mismatch.

| corner | xb, x low (V) | xb, x high (V) | next inverter's threshold (V) | least margin (V) | xd from its rail |
|---|---|---|---|---|---|
| tt | 0.875 | 0.415 to 0.417 | 0.627 | 0.21 | within 4 mV |
| ss_hot | 0.800 | 0.414 to 0.421 | 0.588 | 0.17 | within 5 mV |
| ss_cold | 0.784 | 0.404 to 0.416 | 0.580 | 0.16 | within 1 mV |
| ff_cold | 0.941 | 0.437 | 0.666 | 0.23 | within 6 mV |

The high phase must be within 3 ps of its final value when the tree bench releases the trees (2.3 ns). In the
study deck with the clock starting at 0.6 ns, the high phase that starts nearest 2.3 ns was 0.9 ps short at tt,
1.2 and 2.2 ps at ss_hot (samples 1 and 8), none at ff_cold, and 5.6 ps short at ss_cold (206.5 against 212.1
ps), which came within 2 ps one period later. ss_cold therefore misses the settling rule at the tree bench's
release, and meets it at the lane's (3.24 ns).

## Results

The converter bench (`signoff sim signoff/lane.toml converter --corner CORNER`, 10 mismatch samples,
schematic) was run on the uncommitted working tree with this cell.

| corner | ck25 high phase (ps) | samples outside 195 to 224 ps (the ss_hot window) | converter matching (ps) | samples over 20 ps | ck25 edges while held |
|---|---|---|---|---|---|
| ss_hot | 204.5 to 224.4 | 1 (sample 8, 224.4) | 14.0 to 26.2 | 4 | 0 |
| ss_cold | 202.0 to 218.2 | 0 | 11.6 to 30.7 | 6 | 0 |
| ff_cold | 189.0 to 204.8 | 6 | 8.9 to 38.8 | 6 | 0 |
| tt | 195.4 to 208.9 | 0 | 9.7 to 29.1 | 1 | 0 |

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot, least high phase (ps) | 218.7 | 214.3 | 222.2 | 208.8 | 213.2 | 211.5 | 204.5 | 224.0 | 205.2 | 218.7 |
| ss_cold, least high phase (ps) | 211.8 | 211.0 | 215.7 | 209.1 | 208.9 | 211.5 | 202.0 | 217.7 | 203.5 | 216.3 |
| tt, least high phase (ps) | 203.9 | 200.3 | 204.3 | 195.7 | 200.6 | 197.9 | 195.8 | 208.6 | 195.4 | 200.7 |
| ff_cold, least high phase (ps) | 199.0 | 193.5 | 198.7 | 189.0 | 195.1 | 191.4 | 191.1 | 204.3 | 189.6 | 192.8 |
| ss_hot, matching (ps) | 18.0 | 21.9 | 20.1 | 14.2 | 14.0 | 20.3 | 18.4 | 19.7 | 19.2 | 26.2 |
| ss_cold, matching (ps) | 18.1 | 21.8 | 20.5 | 12.8 | 11.6 | 22.8 | 21.3 | 13.8 | 20.8 | 30.7 |
| tt, matching (ps) | 14.3 | 18.9 | 16.3 | 10.2 | 9.7 | 16.2 | 17.6 | 12.4 | 14.8 | 29.1 |
| ff_cold, matching (ps) | 11.3 | 23.2 | 8.9 | 24.2 | 14.1 | 21.4 | 14.7 | 38.8 | 26.6 | 21.3 |

The tree bench (`signoff sim signoff/lane.toml tree`, schematic, no mismatch) met every row at the four corners
and at X1 (ss_cold with 2.625 V and 1.26 V) with this cell.

| corner | converter matching | clock rise and fall delay | data delay | least timing row |
|---|---|---|---|---|
| tt | 6.9 ps | 264.8 and 266.0 ps | 259.8 ps | 145.4 ps (divider slack) |
| ss_hot | 11.0 ps | 307.4 and 322.9 ps | 306.1 ps | 136.9 ps (divider slack) |
| ss_cold | 10.7 ps | 325.1 and 337.0 ps | 323.8 ps | 133.9 ps (divider slack) |
| ff_cold | 10.8 ps | 241.7 and 237.0 ps | 248.2 ps | 131.6 ps (release hold) |
| X1 | 6.3 ps | 289.9 and 292.6 ps | 287.6 ps | 141.5 ps (divider slack) |

The op bench met its rows at the four corners. Its worst figures were a least vce of 0.554 V (ss_hot), a
greatest vce of 1.455 V (ff_cold), a greatest vbc of 0.254 V (ss_hot) and a least tail vds of 0.277 V
(ss_cold).

The clock bench (`signoff sim signoff/lane.toml clock`, schematic) met every row at tt with the clock held low
while still, as the bench holds it, and also in a trial version of the bench that held it high. No edge was seen
at ck25 or ck312 before the clock arrived or while it was still, and the words were right after the start and
the restart. At ss_hot the run deck stopped with a time step too small at demux_b's clock-pair HBT
(xb3.xq6) on the restart's first edge (192.05 ns, in the trial version that held the clock high), and it stopped at the same time and device with c2c_ck
as it was before this change, so the ss_hot rows have no value for reasons outside the converter.

At ff_cold the restorer made the clock converter 5 to 25 ps faster than before (rise 224 to 256 ps against 237
to 281 ps), while the data converters stayed at 226 to 261 ps, so the matching of some samples got worse. At
ss_hot the clock's falling edge is still 3 to 21 ps later than the data's.

## Study

The variants were chosen on a study deck run by hand outside the project: the converter bench's deck and cells
at the corner with the kit's mismatch sections and `.option seed=N`, cut to 12 ns, with c2c_ck replaced. The
clock starts at 0.6 ns, is held from 2.6 to 4.76 ns and restarts. Figures are the high phase that starts after 11 ns and,
where given, how far the one that starts near 2.3 ns (the tree bench's release) falls short of it.

| variant | corner | seeds | result |
|---|---|---|---|
| no restorer | ss_hot | 1 to 10 | 190.0 to 240.2 ps |
| cac 6 by 6 um, rfb 0.5 by 5 um, rdc 0.5 by 10 um | ss_hot | 1 to 10 | 203.3 to 220.2 ps, but 9 to 17 ps short of it at 2.3 ns |
| the same with rdc 0.5 by 20 um | ss_hot | 1 | 211.7 ps, 15 ps short at 2.3 ns |
| the same without rdc | ss_hot | 1 | 207.3 ps, 23 ps short at 2.3 ns, and y left at the threshold while still |
| cac 4 by 4 um, rfb 0.5 by 3.5 um, rdc 0.5 by 7 um | ss_hot | 1, 4, 6, 8, 9 | 208.3 to 238.9 ps, against 190.0 to 240.2 ps without a restorer |
| cac 4.5 by 4.5 um, rfb 0.5 by 2.5 um, rdc 0.5 by 5 um | ss_hot | 1, 4, 6, 8, 9 | 213.9 to 261.2 ps |
| cac 6 by 6 um and 4 by 4 um from y to ground, rfb 0.5 by 4 um, rdc 0.5 by 8 um | ss_hot | 1, 8 | no ck25 on sample 1 |
| cac 5 by 5 um, rfb 0.5 by 5 um, rdc 0.5 by 10 um (kept) | ss_hot | 1, 8 | 217.6 and 222.5 ps, 1.3 and 2.2 ps short at 2.3 ns |
| no restorer | ff_cold | 1, 6 | 194.5 and 167.7 ps |
| cac 6 by 6 um, rfb 0.5 by 5 um, rdc 0.5 by 10 um | ff_cold | 1, 6 | 199.1 and 191.8 ps |

With the kit's MIM at about 1.5 fF per square um and rhigh at 1700 ohm per square (ss corners), the kept
variant's time constant is about 0.45 ns. Near 0.2 ns y droops within each half period and the correction is
lost. Near 0.6 ns the step in x's mean at the clock's start, coupled through cac, is not bled off by 2.3 ns.

## Cause

The restorer corrects the duty at xb only. The two inverters behind it, and the slope of x at the first
inverter's threshold, still add a corner-dependent error (ck25's high phase is 13 to 26 ps longer at ss_hot
than at ff_cold on the same sample), and this loop cannot reach them without enclosing three inversions. The
data converters have no correction, and their rise and fall skew (-39 to 15 ps at ss_hot, -19 to 35 ps at
ff_cold) sets the matching row.

## Still open

Against each corner's own window (174 to 266 ps at tt, 195 to 224 ps at ss_hot, 191 to 231 ps at ss_cold, 154 to
285 ps at ff_cold) only ss_hot's sample 8 is outside, by 0.4 ps. The input stage's own error was not cut (longer devices in the push-pull mirror, a steeper decision, or a
second push-pull for the complement), so the data converters' skew and the corner offset of ck25 remain.

## Not kept

The clock bench at ss_cold with this cell (`signoff sim signoff/lane.toml clock --corner ss_cold`, schematic,
commit 8cdac6b) counted no edge while the clock was still, but the tree's words after the restart came back 11
bits wrong at the word boundary held from before the stop. While the clock is still, rdc pulls y to x's level, so
at the restart the coupling capacitor starts far from its running charge: ck25 fell at 192.54 ns, stayed low
until 193.24 ns, rose for a 104 ps pulse and took three more periods to come within 3 ps of its running 216 ps.
One ck25 cycle was lost, and the trees' word boundary moved with it. tt and ff_cold met every row of the clock
bench. A restorer must settle within the first period after a restart, which this time constant cannot do while
it also holds the duty, so the cell is removed again and c2c_ck has no restorer.

