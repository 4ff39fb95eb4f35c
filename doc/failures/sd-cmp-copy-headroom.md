# Signal-detect thresholds shifted by a mirror in triode

## Failure

After the load fix the comparator tripped at 37.5 mV rising and 24.7 mV falling, against about 28 mV and 18 mV expected from its offset currents (unit testbench, DC sweep of sig against ref, tt, schematic).

## Cause

The lv PMOS diode that copies the sig-side current to the output was w=20u l=2u. It needed 0.87 V at 100 uA, which left 0.33 V on the drain of the lv NMOS copy feeding it. That device ran near triode and passed less current than the ref side, so the comparison carried an extra offset of several millivolts that depends on the corner.

## Fix

The lv PMOS diode and its output copy are now two devices of w=20u l=1u each. The diode node rose to 0.57 V, the NMOS copy is saturated, and the same sweep gave 28.5 mV and 17.7 mV. The offset currents were then resized for the target levels.
