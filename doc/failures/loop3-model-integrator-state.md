# Model: with-data integrator state off the transistors' at three corners

## Failure

With 25 mVppd of PRBS7 at code 32, the real-number model's with-data integrator state (ctlp - ctln) lies within 10 % of the transistors' own equilibrium at tt only. The model's state moves little across the corners, while the transistors' moves by almost 30 mV.

| corner | model (mV) | transistors (mV) | drive slope (uV/mV) | error (%) |
|---|---|---|---|---|
| tt | -69.63 | -68.55 | 32.5 | 1.6 |
| ss_hot | -66.40 | -59.63 | 40.2 | 11.4 |
| ss_cold | -75.86 | -63.21 | 29.3 | 20.0 |
| ff_cold | -70.29 | -88.66 | 28.5 | 20.7 |

Both come from the model bench, which runs benches/integrator.py after the model at the same corner, code and amplitude (`signoff sim signoff/lane.toml model`, schematic with stage 1 extracted). The drive slope is the change of ef4's settled average, less the loop amplifier's null, for each mV of integrator.

## Cause

Not established. The transistors' equilibrium times the drive slope is the with-data ef4 average that the loop cancels through the sum pair: 2.2 mV at tt, 2.4 mV at ss_hot, 1.9 mV at ss_cold and 2.5 mV at ff_cold. PRBS7's one-bit imbalance alone gives 2.2 mV on the limited output of 280 mV at tt, and the chain's duty distortion, which moves with the corner, adds to it. 10 % of the state is about 0.2 mV of ef4 average, which is a duty distortion of about 0.15 ps on each of PRBS7's 32 positive runs, so the model's bit average must hold the chain's duty distortion to that level.

## Fix

None yet. The row integrator_state stays unmet at ss_hot, ss_cold and ff_cold.
