# rx_ctrl: dark search failed on a part at the end of the DAC range

## Failure

In the logic bench's case lit_800mvppd (chain offset -12.6 mV, loop-amplifier offset +2 mV, 800 mVppd at bring-up) data were accepted at 83.1 us on the register's code, as planned. The search at the following dark period then found the hi edge at code 62 and no lo edge below code 64, and the sequencer ended in its failure state with cause lo_edge. The same part on a dark line failed in the same way, so the case had no dark-line code to compare with.

## Cause

At tt the DAC reaches +12.42 mV at code 63, 0.18 mV short of the chain offset. The window is about four codes wide (integrator thresholds at -232 and +258 mV in the tt characterisation), so the lo edge lies near code 66 and the mean of the edges near code 64. Code 63 itself lies inside the window. Held there, the integrator settles at +56.6 mV and the fine loop takes the remaining 0.18 mV. The search required both edges inside the code range, so it rejected a part that code 63 trims. -12.6 mV is 4.1 sigma of the 300-sample chain offset at tt, just past the 4.0 sigma that the DAC range covers.

With the mean rule unchanged, the DAC would need about three more codes (1.2 mV) at its top end, about +13.6 mV at tt, to bring the lo edge to code 63.

## Fix

A dark window that an end of the code range cuts is kept when two to six of its codes lie in range. Six (WINDOW_MAX of rx_sequencer) is the widest window the loop makes in codes, the window width being at most 5.5 steps. The missing edge is taken one code past the end of the range (64 at the top, -1 at the bottom) and the mean of the edges is set as before, so the code is at most two codes from the true centre, inside the fine range of 3.5 steps. A window with a single code in range, or a cut window wider than six codes (a flag that never switches), still fails. At the bottom end an ofs_hi that is already low at code 0 no longer ends the search, and the lo search runs to find how much of the window is in range. A lit search is unchanged: it keeps the register's code and is repeated at the next dark period. Loop track still checks both flags at the code that is set.

After the change the dark run trims the part to code 63 from edges 62 and 64, with the integrator at +56.6 mV. The lit run accepts data at 83.1 us and ends at code 63 after the dark period, equal to the dark-line code. The parts beyond the range still fail: at +40 mV with lo_edge at 87.2 us (the lo search now runs after ofs_hi was low at code 0) and at -40 mV with hi_edge at 55.1 us.

Two other changes were considered and not built. Taking the window width from the part's own earlier search does not help this case, because the lit search at 800 mVppd finds no edge at all and the dark-line run is the part's first search. Stepping one code at a time near the end of the range reads the same flags at codes 62 and 63 as the binary search, and no lo edge exists below code 64 to be found.
