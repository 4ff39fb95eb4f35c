# Integrator bench: the first PRBS7 period read an unsettled ef4 average

## Failure

The first version of the integrator bench read ef4's average over the first whole PRBS7 period after the data started, as the offset bench does. It put the transistors' with-data equilibrium at a far smaller magnitude than the model's state at every corner (-37.0 mV against -69.6 mV at tt, -33.0 mV against -66.4 mV at ss_hot, -35.6 mV against -75.9 mV at ss_cold and -50.4 mV against -70.3 mV at ff_cold, all at code 32).

## Cause

ef4's average does not settle within one period. A held transient of eight periods at tt, with the integrator set to -37.0 mV, gave these averages:

| period | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| ef4 (mV) | -0.026 | 0.711 | 0.914 | 0.992 | 1.024 | 1.036 | 1.041 | 1.043 |
| ef1 (mV) | -0.365 | -0.163 | -0.125 | -0.110 | -0.104 | -0.101 | -0.100 | -0.099 |
| pad (mV) | 0.067 | 0.097 | 0.097 | 0.097 | 0.097 | 0.097 | 0.097 | 0.097 |

The settling starts in stage 1 (its follower's output moves while the pad's average holds from the second period) and has a time constant of about 12 ns. Which node of stage 1 carries it was not identified. The first period read 1.07 mV low, which is about 31 mV of integrator.

## Fix

The bench warms up for five periods and reads the sixth, and a trial fails if the fifth period's average differs from the sixth's by more than 0.05 mV. At tt the equilibrium is then -68.55 mV against the model's -69.63 mV (`signoff sim` of a bench that runs benches/integrator.py alone at the model's code and state, schematic with stage 1 extracted). The model still misses the transistors' state at ss_hot, ss_cold and ff_cold, as the note on the model's with-data integrator state records.
