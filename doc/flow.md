# Flow of rx_ctrl

rx_ctrl goes from its SystemVerilog in rtl/ to a routed block through the stock OpenROAD flow for IHP SG13G2 in
`$FLOW_HOME`. `flow/run.sh` calls the flow's make with `flow/config.mk`, and every output lands in the work folder
(`build/flow/orfs` unless another is named). Nothing of the flow is copied into the repository. The `flow` bench
(`benches/flow.py`) runs the script, times the routed block at each corner alone, and runs the logic's reset test on
the synthesised netlist.

```
flow/run.sh [work folder] [make targets]   # the flow alone
python3 benches/flow.py [--folder F]        # flow, corner timing and netlist reset test
make flow                                   # the same through signoff sim
```

The flow needs openroad, yosys (with its built-in read_slang), klayout and iverilog in PATH, `$FLOW_HOME`,
`$PDK_ROOT` and the signoff command's `/opt/signoff/sdc.tcl`, as installed on this machine. It uses two threads.

## Settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog through Yosys's read_slang, which defines SYNTHESIS |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | about 3,600 cells after synthesis, 4,200 after repair, routed with room to spare |
| CORNERS | slow fast | repair at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together |
| HOLD_SLACK_MARGIN | 0.05 ns | hold repair aims above zero, because the flow's own figures differ slightly from the corner timing |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the clock tree too |
| PRE_CTS_TCL | flow/pre_cts.tcl | removes the port buffer on clk156, which would make the tree builder skip that clock |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the constraints are read again once the tree is built, so that port budgets follow it, then timing is repaired and the cells legalised |
| SKIP_INCREMENTAL_REPAIR, SETUP_SLACK_MARGIN | 1, 0.2 ns | no repair after global routing, whose incremental reroute stopped with GRT-0116 at 14 % usage, so the repair after the tree aims 0.2 ns above zero |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment of 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |

## Constraints

flow/constraint.sdc defines the clocks, the derate and the port budgets. Port budgets count from the mean arrival of
the clock at the registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`), which is the clock port itself before the
tree is built.

| item | constraint |
|---|---|
| clk312 | 3.2 ns at its port |
| clk156 | clk312 divided by 2, defined at the output of `u_gearbox.u_clk156_buf` |
| derate | 0.95 early and 1.05 late on every cell and net delay, clocks included, at both corners |
| d[31:0] | 0.1 to 0.6 ns after the falling edge of clk312, where the trees load their word register |
| reg_addr, reg_wdata, reg_we | 0.1 to 2.56 ns (40 % of clk156) after clk156 |
| trim, loop_en, word, word_valid, reg_rdata | 2.56 ns before the next clk156 edge, hold at 0 ns |
| rst_n, ofs_hi, ofs_lo, sd_raw | asynchronous, at most 3.2 ns to their first flop without clock latency, no hold |
| clk312 to clk156 | hold one clk312 period later, because pair_q and the released reset change only where clk156 falls |
| ports | driven by sg13g2_buf_4, outputs loaded by 10 fF |

A generated clock at the divider's own flop stops the tree builder, so rx_gearbox sends clk156 through a kit buffer
(sg13g2_buf_4) that is instantiated only under SYNTHESIS. In simulation clk156 is the flop's output.

## Figures

The flow repairs its two corners in one session, where a divided clock mixes their latencies. The bench therefore
times the routed block again with each corner's Liberty alone (flow/corner_sta.tcl): the final database, the flow's
extracted parasitics (6_final.spef) and the committed constraints, read with the clock tree built. check_setup must
list nothing but the clk156 port, which carries a clock and no data check. The derate is read back from the
constraints that each corner session and the flow's final stage write out, and the least of early and late over
cells and nets is printed. Route violations are the markers in the detailed router's final report, which must agree
with the last count in its log.

| figure | limit | result |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | at least 0 | 0.145 |
| hold_slack_slow_ns | at least 0 | 0.287 |
| setup_slack_fast_ns | at least 0 | 0.741 |
| hold_slack_fast_ns | at least 0 | 0.122 |
| derate_pct | at least 5 | 5 |
| netlist_reset_unknown_bits | 0 | 0 |
| netlist_reset_bits_checked | 89 | 89 |

The figures were printed by the `flow` bench in the clean-clone CI run of 2026-12-21 on commit c9454b0, on the
routed block with the flow's extracted parasitics. The flow and the bench
take about 11 minutes on two threads. The block holds about 470 flops and 4,200 cells. The PRBS7 checker registers
a word's 64-bit mismatch count and adds it to the error register one clk156 cycle later. Added in the word's own
cycle, the count and the sum took 7.2 ns at the slow corner against the 6.4 ns of clk156, and setup missed by
1.00 ns (failure note "rx_ctrl flow: PRBS7 error count misses setup at the slow corner").

## Reset test on the netlist

tb/reset_tb.sv runs in Icarus on the synthesised netlist (1_2_yosys.v) with the kit's cell models, as it does on
the RTL in the `logic` bench. clk312 stays stopped while rst_n is low, and every output bit that is unknown before
the first clock edge or in the 64 clk312 cycles after the release is counted. Icarus 13 does not parse the models'
`ifnone` path conditions, so the bench simulates a copy of sg13g2_stdcell.v in its run folder without those lines.
Their paths carry no delay.
