# tree8: ring output too close to the retiming edge

## Failure

With the divide-by-2 and the retiming flop on the same clock edge, the ring output changed 128 to 184 ps after the retiming edge at ff_cold and 241 to 343 ps after it at ss_hot (unit bench of tree8 alone, hand runs). The setup side at ss_hot was 56 ps. Static ring flops were about 100 ps slower still at ss_hot.

## Cause

The path from the divider's clock edge to the ring output grows by a factor of about 1.9 from ff_cold to ss_hot, while the retiming window is a fixed 400 ps. The rising output of a single-phase flop is also one stage slower than its falling output, which spread the two ring edges by 34 ps at ff_cold and 64 ps at ss_hot. No placement of that path kept 100 ps from both retiming edges at every corner.

## Fix

The divide-by-2 now runs on the falling edge of ck25, one inverter in, and every other flop of the tree is clocked through four more inverters. That delay grows with the corner as the divider path does, so the ring output stays near the middle of the retiming window: 183 to 209 ps after the retiming edge at ff_cold and 170 to 220 ps at ss_hot in the unit bench. The single-phase flop was also changed to hold y high during reset instead of stacking a reset transistor over its output pull-up, which sped up its rising output. The data path takes the same four inverters, so the first flop still samples mid-bit.
