# clock bench: the clock path unbiased for the first 100 ns

## Failure

The first clock bench let the supplies and iref rise from zero over 1 ns and took them as settled at 2 ns, with
the 5 GHz clock starting at 5 ns (`signoff sim signoff/lane.toml clock --corner tt`, schematic). The clock at the
samplers' latches swung 88 uV while the pads swung 600 mV, div2's outputs sat at vcc, and ck25 ran at 1.5 GHz
from the clock converter alone. The transient stopped at 31.2 ns with a time step too small at vvrtl#branch.

## Cause

The bias core's start-up device pulls pcore down slowly. In a transient of the bias block alone with the same
1 ns ramp, vbn came within 1 % of its final value at 90 ns (tt), 126 ns (ss_hot), 99 ns (ss_cold) and 62 ns
(ff_cold). A 10 ns or 50 ns ramp gave the same start. Until then vbn stays near 0.14 V, so every CML tail is
almost off.

## Fix

The bench counts the supplies as settled at 150 ns and starts the clock at 155 ns. Its measurement fails when
vbn is not within 1 % of its value at the first clock edge by 150 ns. The slow start itself belongs to the bias
block and is not changed here.
