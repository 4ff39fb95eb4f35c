# Stage 1 pair base-collector voltage at ss_cold

## Failure

With the 4 mA drive of the op testbench, the conducting half of the stage-1 pair (xqinn1 to xqinn4, base on padn) had +0.3055 V base-collector voltage at ss_cold (schematic). The limit is +0.3 V.

## Cause

The termination's centre tap was 0.6 vcc, about 1.41 V at ss_cold after the pair's base current. The drive lifts padn a further 0.22 V, while the collector (sump) is held one base-emitter drop below vcas. At ss_cold that drop is at its largest, so the collector sat lowest just when the base was highest.

## Fix

The divider now has seven equal units and places the tap at 4/7 vcc, about 70 mV lower at every corner, with the same 125 uA. The worst base-collector voltage of the pair fell to +0.236 V at ss_cold. The stage-1 tail keeps at least 0.47 V across it (ss_cold, zero input).

The lower tail voltage costs about 1.4 % of the tail current through channel-length modulation. The ac testbench at tt gave a stage-1 gain of 10.74 dB against 10.85 dB before, a total gain of 43.37 dB against 43.48 dB, and a stage-1 bandwidth of 49.9 GHz against 50.0 GHz (schematic). At ss_cold it gave 10.37 dB against 10.50 dB and 42.4 GHz against 42.5 GHz. The loop testbench gave a DAC LSB of 0.312 mV at ff_cold against 0.310 mV before, and 0.401 mV at tt, with the same step sizes.
