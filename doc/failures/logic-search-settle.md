# rx_ctrl: trim search read the window flags too early

## Failure

On a dark part with -12.6 mV of chain offset and +2 mV of loop-amplifier offset, the search in the closed-loop bench found the window edges at codes 51 and 57 and set code 54. At code 54 the integrator settled at -177 mV, below the lower window threshold, so the sequencer stayed in loop track until its time-out. The run used a draft parameter file of the model, with its DAC steps widened to 0.625 mV for the planned range of +/-20 mV.

## Cause

The settle time after each code change was 2 us. The loop amplifier's output current limits at about 1.35 uA into the 4 pF integrator, so the integrator slews at about 0.34 mV/ns and needs about 2 us to come from a rail to the window. The flags at the codes next to the edge were read while the integrator was still on its way.

## Fix

The default settle count is now 625 cycles of clk156 (4.0 us). Loop track still checks that the loop sits inside its window after a dark search, so a result that is wrong for this reason ends in a time-out failure and not in a quietly wrong code. The same part is now trimmed to code 52 from edges 51 and 54, with the loop inside its window, and the two binary searches take 48 us instead of 24 us.
