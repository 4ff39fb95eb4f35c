# rx_ctrl: never reset in the Verilator bench

## Failure

In the first Verilator build of the closed-loop bench, rx_ctrl stayed in the idle state with trim 0 after rst_n had been pulsed. The same RTL passed the Icarus reset test.

## Cause

Verilator starts every variable at zero and runs an asynchronous clear only on an edge of the reset. The output of the reset synchroniser started low and stayed low through rst_n, so it never fell and no flop behind it was cleared. The enable bit therefore read 0 instead of its reset value 1.

## Fix

The closed-loop bench is built with `--x-initial-edge`, which turns the initial values into edges at time 0, so every asynchronous clear fires once. The RTL was not changed, because a real flop clears on the level.
