# Bias core stuck at a few nanoamperes

## Failure

In a 600 ns transient of the bias block with vcc and vdd ramped from zero over 200 ns (tt, schematic), the delta-vbe core stayed off. The voltage across its resistor ended at 28 uV, and a unit lv device at vbn carried 13 uA, which is only the iref share.

## Cause

The first start-up device was an hv NMOS from pcore to qbase with its gate on vbnh. It injected a few nanoamperes into the unit transistor and turned off once qbase reached 0.53 V. At that current the npn13G2 beta is too low for the core loop to regenerate, so the core settled in a second stable state.

## Fix

A copy of the core current now develops the voltage sense across an rppd resistor. A skewed lv inverter drives an hv NMOS that pulls pcore down until sense rises past about 0.4 V. After the same ramp the unit device carries 99.9 uA at tt, 108 uA at ss_hot, 80 uA at ss_cold and 96 uA at ff_cold, and the start-up gate sits below 2 mV at every corner.
