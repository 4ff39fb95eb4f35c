# c2c: slow output edges in the first cut

The first c2c had plain lv diode loads under the hv PMOS pair and a 1:1 PMOS mirror. With 150 mV a side at the input, the pair steered only about 200 and 100 uA, so the push-pull node (x) rose to 1.0 V and no further. The output delay was 290 ps rising and 233 ps falling at tt in a unit bench at 2.5 Gb/s.

The cause was the weak current split of the hv pair, which left both mirrors conducting against each other at the push-pull node.

A cross-coupled lv NMOS pair of half the diode width was added across the diode loads, which about doubles the swing on dp and dn. The PMOS diode was made 0.8 of its mirror so that the rise and fall delays agree within about 6 ps. The push-pull node now swings from 0.06 to 1.14 V. The delay is still about 280 ps at tt in benches/tree.sp, because the lv nodes are charged by only a few hundred uA.
