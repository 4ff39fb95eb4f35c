# Lone small MOS PCells under the Metal1 area rule

## Failure

A trial layout with a lone sg13_lv_nmos PCell of w = 0.5 um and l = 0.13 um, the size of the DAC inverters' NMOS, gave two M1.d violations (Metal1 area of at least 0.09 um²), one on each strip.

## Cause

The PCell draws each source and drain strip as 0.16 um of Metal1 over the width of the channel, 0.08 um² at w = 0.5 um.

## Fix

In stage 1 every strip of these devices is extended by its wiring, the sources to the supply rails and the drains to the output line between the NMOS and the PMOS, which brings each piece of Metal1 over the minimum.
