# c2c_ck: the duty restorer runs on its own while the clock is held

## Failure

In the converter bench the 2.5 GHz clock runs for six cycles, is held low for five (2.58 to 4.78 ns at the
source) and runs again. While it is held, ck25 should stay low. At tt without mismatch (`signoff sim
signoff/lane.toml converter --corner tt --samples 0`, schematic, converters of commit 86041a2) ck25 rose again at
3.88 ns, stayed high for 679 ps and fell at 4.56 ns, before the clock restarted. The bench prints these
edges as ck25_stopped_edges (2 in that run). Over mismatch samples with the same cells, ck25 moved while the
clock was held in 9 of the 9 samples measured at ss_hot and in 8 of 10 at ss_cold (converter_clock_held).

## Cause

With the clock held, x is static and the MIM capacitor passes nothing, so y is driven by rfb alone. rfb
closes a loop from out through three inversions back to y, and with no input this loop is a relaxation
oscillator: y decayed from 1.14 V towards the low output, crossed the first inverter's threshold near 0.5 V
about 1 ns after the last input edge, the output rose and pulled y back up, and the output fell again. The
period, about 1.7 ns, is set by rfb and the coupling capacitor.

## Fix

None in the converter bench, which only measures the cell (Design review, section Review of the trained
slice, R4-4). The clock converter needs a decision point that does not float when its input stops. Until
then the trees count edges that the CML clock did not give whenever the clock is stopped.
