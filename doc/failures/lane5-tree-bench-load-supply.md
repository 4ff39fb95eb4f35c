# Tree bench: no operating point at tt with the tree loads on their own supply

## Failure

cmos_deser gained a supply port (vddq) for its three tree loads, so that the lane's energy can leave their power
out. With vddq fed from a {vddl} source of its own in the tree bench, the bench at tt gave no value
(`signoff sim -j 1 signoff/lane.toml tree --corner tt`, schematic, uncommitted working tree on commit 86041a2): the
transient's operating point failed dynamic gmin stepping, true gmin stepping and source stepping, and the log
reported a NaN in the HBT temperature limiting function. The same bench at tt with vdd = 2.625 V and
vddl = 1.26 V converged and gave the same timing figures as before.

## Cause

At tt the bench's operating point was already marginal: on commit 86041a2 it also fails both gmin steppings with
the same NaN and converges only in source stepping. The extra source and node change the matrix and so the path
that the steppings take, and source stepping then failed as well. An `op` of the same deck converged in source
stepping, which points to the path of the steppings rather than to the circuit.

## Fix

The tree bench ties vddq to vdd at the cmos_deser instance, which gives exactly the deck of commit 86041a2, so the
bench's figures, idd_ma included, stay as they were. Rerun at tt, both points gave every figure of commit 86041a2
unchanged. The lane, the op bench and the characterisation's deserializer deck feed vddq from a source of their
own.
