# Gates of the trees shared names with different contents

## Failure

ngspice warned in the first lane run that the subcircuits inv, inv2, inv4, tgate, nand2, nor2 and dffr were redefined and that the second definitions were ignored.

## Cause

tree8, tree_rst and tree_load each defined their own small gates inside their subcircuit under the same names. signoff writes every subcircuit of the cells at the top level of the netlist, and ngspice keeps only the first definition of a name, so tree_rst and tree_load would have been simulated with tree8's gates.

## Fix

The inner subcircuits carry their file's prefix (t8_, trst_ and tload_).
