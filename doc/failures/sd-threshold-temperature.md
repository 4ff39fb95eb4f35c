# Signal-detect assert level high at ss_hot

## Failure

With both thresholds made by vbn currents in sd_cmp, the sd testbench asserted at 20 mVppd at ss_hot against 13 mVppd at tt, and released at 5 mVppd at ff_cold (schematic). The ss_hot transient stopped at 304 ns, after the rising sweep was complete.

## Cause

The thresholds were a vbn current times an rppd resistor. vbn follows T/R, so the thresholds rose with temperature, by 35 % at ss_hot. The rectified level falls at high temperature instead, by about 24 % at ss_hot at the same pad amplitude, because stage 2's gain, the preamp gain and the rectifier's conversion all drop there.

## Fix

The preamp degeneration was cut from 318 to 101 ohm, which raises its gain from about 2.3 to 4.4 and makes the rectifier's temperature-dependent offset a smaller part of its output. The release threshold is now an rppd current from vcc into ref across the filter resistor. It falls with the replica's base-emitter voltage at high temperature. Only the hysteresis share still comes from vbn. With a hysteresis device of w=5.66u the same testbench gave 14 and 8 mVppd at tt, 14 and 9 mVppd at ss_cold and 11 and 7 mVppd at ff_cold. The device was then cut to w=5u, and with gear integration the testbench gave 13 and 8 mVppd at tt, 18 and 10 mVppd at ss_hot and 11 and 7 mVppd at ff_cold.
