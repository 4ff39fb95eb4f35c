# Signal-detect assert level over the limit at the X4 crossing

## Failure

At the X4 crossing (ss MOS, wcs HBTs, bcs resistors and capacitors, 95 C, 2.375 V and 1.14 V) the sd testbench asserted at 22 mVppd and released at 14 mVppd, against an assert limit of 20 (schematic, code 32). At ss_hot, which differs from X4 only in its resistors and capacitors, it gave 16 and 10.

## Cause

The thresholds stayed put while the signal fell. A hand testbench of the slice held PRBS7 at fixed levels for 190 bits each. At 20 mVppd the mean absolute stage-2 output was 59.2 mV at X4 against 71.7 mV at ss_hot, because the bcs terminations and stage loads cost 1.7 dB before the tap, and the rectified level was 71.8 mV against 94.8 mV. A unit testbench of sd_rect and sd_cmp on the bias block, with the comparator input swept against ref, put the trip points at a rectified rise of 73.5 mV (assert) and 54 mV (release) at X4. At every other corner and crossing they lay within 73 to 78 mV and 53.5 to 57 mV. The lift across the filter resistor had only a weak temperature slope (54 mV at ss_cold, 50 mV at ss_hot), whereas the rectified level per mVppd is lowest when hot.

## Fix

The lift is now the difference of the rppd current from vcc (shortened from 236 um to 136 um) and a vbn copy drawn from ref (lv NMOS w=2.8u l=4u behind 30 um of rhigh). The copy grows with absolute temperature, so the lift falls from 53 mV at ss_cold to 34 mV at ss_hot. In the unit testbench the trip points at 95 C moved 16 mV lower (57.5 and 38 mV at X4), and those at -20 C stayed within 2 mV of their old values. A first copy of l=1u ran 20 % more current at ff_cold than at ss_cold, because its drain sat 0.4 V higher, and the 4 um length removed that difference.

| corner | assert before (mVppd) | release before (mVppd) | assert after (mVppd) | release after (mVppd) |
|---|---|---|---|---|
| tt | 12 | 8 | 12 | 6 |
| ss_hot | 16 | 10 | 14 | 8 |
| ss_cold | 14 | 8 | 14 | 8 |
| ff_cold | 10 | 6 | 10 | 6 |
| X4 | 22 | 14 | 18 | 10 |
