# tree_rst: release flops never released at ss_hot

With the clock converter fixed, benches/tree.sp at ss_hot still gave no ck312 edge. The second synchroniser flop went high, but the four release flops never followed it, so the trees stayed in reset.

The low phase of the local clock was about 130 ps at ss_hot, and the master node of each release flop charged too slowly through its 0.5 um transmission gate to pass the trip point before the clock rose. The NOR output of the synchroniser flop also sagged to 0.88 V while it charged four master nodes. Once the release did get through, its path through a NOR gate and an inv4 took about 280 ps, which put the release only 120 ps ahead of the dividers' next edge.

The clock buffer of tree_rst is now an inv8. The second synchroniser flop and the release flops are plain flops without clear, because sync1 is cleared and its zero reaches them on the next edge. Their input and slave transmission gates are 1 um and their output inverter is an inv2, and each reset output is driven by an inv8. At tt the bench still gives no word errors. At ss_hot the release flops still miss the first edge after sync2 rises and release on the next one, which is not yet a safe margin.
