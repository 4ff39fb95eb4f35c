# tree8 and tree_rst: flops lost their slave state at ss_hot

## Failure

In the tree bench at ss_hot the shift register passed bits through its first three flops and no further, and its outputs hung near 0.6 V for a whole clock phase. In the same run the synchroniser of tree_rst released the tree four falling ck25 edges after rst_n instead of two, while tt released on the second.

## Cause

At ss_hot ck25 is high for 216 ps and low for 184 ps, and the clock chain in the tree leaves ckfall high for about 150 ps. The static flops had a 0.5 um clock inverter of their own and minimum forward gates, so the slave had not settled when the clock fell again and the keeper held a level between the rails. The synchroniser flops of tree_rst were built the same way.

## Fix

The flops of the shift register, the word register, the retiming flop and the synchroniser now have an inv2 as clock inverter and forward transmission gates of 1 um and 2 um, and the shift clock is driven by two inv8. The retiming flop's nor output was widened to 1 um and 3 um. With these, the shift register at ss_hot updates 120 to 160 ps after ckfall and the tree's words match the stream.
