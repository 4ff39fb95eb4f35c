# Model: with-data integrator state off the transistors' at three corners

## Failure

With 25 mVppd of PRBS7 at code 32, the real-number model's with-data integrator state (ctlp - ctln) lay within 10 % of the transistors' own equilibrium at tt only. The model's state moved little across the corners, while the transistors' moves by almost 30 mV.

| corner | model (mV) | transistors (mV) | error (%) |
|---|---|---|---|
| tt | -69.55 | -68.54 | 1.5 |
| ss_hot | -66.39 | -59.63 | 11.3 |
| ss_cold | -72.97 | -63.22 | 15.4 |
| ff_cold | -70.27 | -88.66 | 20.7 |

The model's states come from the model bench on commit 336576d (`signoff sim signoff/lane.toml model`). The transistors' come from benches/integrator.py's equilibrium search, run alone at the model's code on a model run folder's netlist, at ss_cold and ff_cold on commit 336576d and at tt and ss_hot on commit f86a6c4, which leaves the transistor side unchanged. All are schematic with stage 1 extracted. Before the CML latches lost their self-heating (commit 4fe37ae), the model gave -75.86 mV at ss_cold, and the error there was 20.0 %.

## Cause

The model's symmetric tanh stages carry no duty distortion, while the transistor chain does, and at every corner but tt it moves ef4's with-data average by more than 10 % of the part that PRBS7's one extra bit gives. Three hypotheses were tested in turn.

| attempt | test | result |
|---|---|---|
| 1 | the model's integrator settled when it is read | not the cause: at ff_cold the bring-up with 40, 80 and 280 us of data ends at -70.264, -70.265 and -70.264 mV, against a loop time constant of about 4 us |
| 2 | the model's drive slope (ef4's average less the null, for each mV of integrator) | not the cause: with the model's integrator held at -80 and -60 mV it is 33.1, 40.3, 28.8 and 27.7 uV/mV at tt, ss_hot, ss_cold and ff_cold, against the transistors' 32.5, 40.2, 29.3 and 28.5 |
| 3 | ef4's with-data average at an integrator of 0 mV | the cause: the held transients give a drive of 1.88 mV at ss_cold and 2.58 mV at ff_cold (integrator 0.7 and 1.1 mV), against the model's 2.10 and 1.95 mV |

Attempts 1 and 2 ran the model of commit 336576d on the model bench's parameters, and attempt 3 ran held transients of rx_afe at code 32 on that commit's netlists (schematic with stage 1 extracted). Attempt 3 also ran PRBS7 followed by its complement, which has PRBS7's runs and edges and as many ones as zeros. A symmetric chain holds ef4's average at zero with such data, but the transistors gave -0.31 mV at ss_cold and +0.49 mV at ff_cold. The distortion is already present at stage 1's output. There, each positive run is 1.3 ps wider than at the pad at ff_cold and 0.2 ps narrower at ss_cold, so it comes from the extracted stage 1 with its summing pair and DAC. Which of its parts causes it was not identified. A 2.5 GHz square wave gives a different distortion (+0.68 mV of drive at ss_cold), so a square wave can't stand in for the balanced pattern.

## Fix

The characterisation runs one held transient with the balanced pattern at code 32 and the dark integrator, and reads ef4's average in its fourth 254-bit period. The model's loop amplifier adds that average, spread over the pattern's 126 edges, as an area at every zero crossing of ef4 (loop_edge_area_mv_ps, in both views). The transient took 3.3 to 3.9 minutes in each characterisation of the runs below.

| corner | balanced ef4 average (mV) | model (mV) | transistors (mV) | error (%) |
|---|---|---|---|---|
| tt | -0.131 | -65.53 | -68.54 | 4.4 |
| ss_hot | -0.373 | -56.99 | -59.63 | 4.4 |
| ss_cold | -0.319 | -61.75 | -63.22 | 2.3 |
| ff_cold | +0.495 | -88.46 | -88.66 | 0.2 |

The model's states come from the model bench on commit f86a6c4 at each corner, and the transistors' from the failure's searches (schematic with stage 1 extracted). The lane bench on commit bfac129 (`signoff sim signoff/lane.toml lane`, one run a corner, schematic with stage 1 extracted) gives the same states and meets integrator_state at every corner, with 4.39 % at tt, 4.43 % at ss_hot, 2.31 % at ss_cold and 0.22 % at ff_cold, and every other lane row met. The remaining error of up to 4.4 % was not traced further.
