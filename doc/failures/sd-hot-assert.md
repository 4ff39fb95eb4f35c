# Signal-detect assert level above the limit at ss_hot after the AC coupling

## Failure

With the preamp AC-coupled and the rectifier built from four instances a side, the sd testbench (PRBS7 through the channel, code 32, 5 ns a level) asserted at 15 mVppd at tt and at 21 mVppd at ss_hot, against a limit of 20 (schematic). On the way down, the filtered level reached each new amplitude far later than it had risen to it.

## Cause

Two things added up. The filter capacitor could only discharge through the rectifier's 14 kohm load, so a falling level settled with about 17 ns against 3 ns rising. The hysteresis current in sd_cmp was a vbn copy, which grows with absolute temperature (23 % from 27 to 95 C), so the hysteresis at the comparator input was largest at ss_hot, where the rectified level per mVppd is lowest.

## Fix

The rectifier and replica loads were cut to 3.5 kohm and the filters changed to 6 kohm and 0.5 pF, which keeps 3 ns rising and gives about 5 ns falling. The release resistor was halved in width to keep its lift with the larger filter resistor. The hysteresis current now comes from an rppd resistor on the switch at the comparator's output node, so it is set by the inverter threshold over a resistor that tracks the pair's degeneration and no longer grows with temperature. With 58 um it gave 38 mV of hysteresis at the comparator input at tt and still asserted at 18 mVppd at ss_hot. At 68 um it gives about 32 mV, which spends part of the release margin at ss_hot on a lower assert level. The sd testbench (one PRBS7 period a level, 2 mVppd steps) then gave the following levels.

| corner | assert (mVppd) | release (mVppd) | hysteresis (dB) |
|---|---|---|---|
| tt | 12 | 8 | 3.52 |
| ss_hot | 16 | 10 | 4.08 |
| ss_cold | 14 | 8 | 4.86 |
| ff_cold | 10 | 6 | 4.44 |
