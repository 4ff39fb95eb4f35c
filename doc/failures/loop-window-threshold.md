# Window comparator tripped early

## Failure

In the first win_cmp, ofs_hi and ofs_lo switched when the replica pair carried 68 % and 30 % of its tail (steering fraction 0.37 and 0.40 instead of 0.5), measured against sum_pair on a dc sweep of ctlp at tt. In benches/loop.sp the window was 3.1 steps wide instead of 4.

## Cause

The replica current was copied into the 1.2 V domain through lv NMOS mirrors of 1 um length. The mirror diode sat at 0.39 V while the comparison node sat near 0.6 V at the trip point, and drain-induced barrier lowering made the copy about 15 % larger than the replica current. The 1.5-unit reference was also 6 % low, because its lv PMOS mirror ran at 0.45 V of overdrive and its output was close to the edge of saturation.

## Fix

The lv NMOS mirrors were lengthened to 4 um and the reference PMOS widened to 16 um at 4 um length, so the reference runs at a low overdrive and its diode sits near the drain voltage of the unit sources. The trip points moved to steering fractions of 0.48 and 0.53, and the window in benches/loop.sp became 4.2 steps wide at tt.
