# Signal-detect preamp above the model's vce_max at full input

## Failure

With the 4 mA drive of the op testbench, the cut-off transistor of the sd_rect preamp (xqap) had a collector-emitter voltage of 1.709 V at tt, 1.619 V at ss_hot, 1.782 V at ss_cold and 1.771 V at ff_cold (schematic). The limit is 1.6 V.

## Cause

The preamp's loads returned to vcc, so the cut-off collector sat at vcc. Its emitter follows the conducting side, whose base is one tap-follower drop below the stage-2 collector, and the emitter is one more drop and the degeneration drop below that. The device therefore carried two base-emitter drops plus about 60 mV, which exceeds 1.6 V wherever the base-emitter voltage is high.

A plain drop in series with both loads was not enough. At ss_hot the conducting side already had +0.16 V base-collector voltage, because the full-input swing (0.89 V with the PTAT tail and the high resistor corner) pulled its collector far below its base. The common drop that the cold corners needed would have taken that side past +0.3 V.

## Fix

The loads were cut from 1.21 kohm to 0.87 kohm and the degeneration from 102 to about 41 ohm, which keeps the small-signal gain of the preamp (5.44 at tt in a DC sweep with a stage-2 stand-in) and reduces the full-input swing to 0.55 V at tt and 0.65 V at ss_hot. A shared resistor of about 0.44 kohm (xrtop) between vcc and both loads lowers the collectors by 0.27 V at tt.

The smaller swing compresses slightly more at the assert level, which moved the assert level at tt from 13 to 14 mVppd. The release resistor xrth was lengthened from 225 to 236 um, which lowers the release threshold by about 3 mV. With 238 um the zero-input operating point of the op testbench did not converge at ff_cold, while 236 and 240 um did.

The op testbench now gives at most 1.523 V (ss_cold) on the preamp and +0.240 V base-collector voltage on its conducting side (ss_hot). The sd testbench gives the following levels (schematic).

| corner | assert (mVppd) | release (mVppd) |
|---|---|---|
| tt | 13 | 8 |
| ss_cold | 14 | 9 |
| ss_hot | 18 | 10 |
| ff_cold | 11 | 6 |

Before the change the sd testbench gave 13 and 8 mVppd at tt and 14 and 9 mVppd at ss_cold.
