# tree8: first flop sampled late in the bit

In the first full run of benches/tree.sp at tt, the first flop of the shift register saw 300 ps from a data edge to its clock edge but only 91 ps from its clock edge to the next data edge. This is below the 100 ps hold margin that the tree must keep.

The falling-edge clock passes three inverters, the last one driving eight flops, while the data passed only two small inverters. The sampling instant therefore fell about 100 ps after mid-bit.

Two more inverters were added to the data path inside tree8. The next run gave 247 ps of setup time and 144 ps of hold time. The input inverter itself was not changed, so tree_load still copies the input capacitance of din.
