# tree8: divider ran at one tenth

In the first run of benches/tree.sp at tt, ck312 had a period of 4 ns instead of 3.2 ns and the word check failed on every word.

The Johnson ring closed through the same inverter that drives the word register clock. That net carries eight flop clock inputs and the ck312 buffer, and it settled after the next rising edge of ck25, so the first flop took the feedback one cycle late.

The ring now closes through its own small inverter on count3, and the loaded word clock has a separate inv4. The next run gave a period of 3.2 ns and no word errors.
