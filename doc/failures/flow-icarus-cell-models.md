# rx_ctrl flow: Icarus refuses the kit's cell models

## Failure

The reset test on the synthesised netlist did not compile. Icarus Verilog 13 stopped on the kit's standard-cell models with "sorry: ifnone with an edge-sensitive path is not supported", once for every such path.

## Cause

The models in sg13g2_stdcell.v give every state-dependent path a default with `ifnone`, and Icarus does not parse `ifnone` in front of an edge-sensitive path. The paths carry zero delays, and Icarus ignores specify paths unless it is asked for them.

## Fix

The flow bench writes a copy of the models into its run folder without the lines that hold only `ifnone`, so each of those paths stays as an unconditional one. The flops' `$setuphold` checks, which drive their delayed clock and data nets, are unchanged. The netlist then ran the reset test, and a short check with the clock running read the same clk156 edges and register values as the RTL.
