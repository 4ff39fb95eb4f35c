# c2c: level-shift HBTs stop lane transients at ss_hot

## Failure

Lane runs at ss_hot that differed from CI's only in the clock's phase or the input's amplitude stopped at 68 to
108 ps with a time step too small at the clock converter's level-shift HBT xq4, from the first start and again
from the second. With self-heating off on c2c_ck's HBTs the stop moved to a data converter's xq4 at the same
instant, and with it off on both cells the same deck ran through (design review, finding R4-11, whose runs
these are).

## Cause

The stiff node is the thermal node of the npn13G2 instances xq1 to xq4. In the kit's subcircuit
rth = selft x 3.26e3 x (4/Nx)^0.9 K/W, about 11.3 kK/W at Nx=1, with cth about 0.43 pF, a time constant of
4.9 ns that the solver must follow beside the converter's picosecond edges.

## Fix

Self-heating is switched off on the four level-shift HBTs of c2c and c2c_ck alone, by the instance parameter
selft=0, and the reason is stated beside them. The dissipation of each device was taken from the operating point
of a study deck (the five converters behind their CML latches, schematic, no mismatch):

| corner | follower xq1, xq2 | diode xq3, xq4 | follower current |
|---|---|---|---|
| tt | 234 and 290 uW | 234 and 230 uW | 284 and 279 uA |
| ss_hot | 243 and 309 uW | 243 and 236 uW | 310 and 302 uA |
| ss_cold | 193 and 228 uW | 193 and 189 uW | 222 and 218 uA |
| ff_cold | 230 and 279 uW | 230 and 227 uW | 268 and 265 uA |

The static rise that the switch-off neglects is 2.1 to 3.5 K, shared by both sides of the pair. The part that
follows the data is the followers' vce moving with the CML swing, 35 to 66 uW between the two states, or 0.4 to
0.75 K, which is about 0.8 to 1.5 mV of vbe with the 4.9 ns time constant. Both sides move in opposite
directions, so the difference of up to 3 mV appears as a slow offset at the pmos pair's gates. The nodesets on
the thermal nodes of these instances in the benches are no longer needed but do no harm, because the node
stays at zero with rth at zero.
