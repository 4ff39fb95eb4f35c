# Real-number model: integrator stepped more than once a step in Verilator

## Failure

With the same parameter file and inputs, the integrator state of the model drifted apart between Icarus and Verilator, and the Verilator build never raised clk312 after the reset release.

## Cause

Each block of the model advances on a toggle of its step input, written as `always @(step_in)`. Verilator takes a block with a plain level list as combinational logic and may run it whenever a signal that it reads changes, so the integrator and the filters advanced more than once in some steps. The reset block of the deserializer ran the same way and kept moving its release time.

## Fix

Every block that keeps state now waits on `posedge` or `negedge` of its step or reset, which both simulators run once for each edge. The two builds give the same words and the same integrator state to within 0.01 %.
