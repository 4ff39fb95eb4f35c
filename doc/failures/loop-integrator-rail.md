# Integrator rail lifted the lv tails

## Failure

With the trim code at 0 and the loop closed, ctlp rose to vcc. At ff_cold this put the lv tail drains of sum_pair and of the win_cmp replica at 1.29 V and 1.23 V, within 30 mV of the 1.32 V that an lv device may see (operating points of the schematic rx_afe). Narrower and longer sum-pair devices (2 um by 1 um) lowered those tails, but at ss_cold and code 63 the opposite rail then pushed the replica tail to 0.10 V. The tail left saturation, the replica current fell below the 75 % threshold, and ofs_lo stayed low although the integrator sat at its low rail.

## Cause

The mirror-loaded integrator drives ctlp from rail to rail, and the sum pair's common source follows the higher of its two gates. A weak input device shifts the whole operating range of the tail down by its larger gate-source voltage.

## Fix

The sum-pair and replica devices went back to 4 um by 0.45 um. An hv PMOS in ofs_amp clamps ctlp about 0.55 V above ctln, with its gate on a tap of the reference divider at 0.54 vcc, which is beyond full steering at every corner. The highest tail drain is now 1.07 V at ff_cold and the lowest 0.29 V at ss_cold, and ofs_hi and ofs_lo are correct at codes 0 and 63 at all four corners.
