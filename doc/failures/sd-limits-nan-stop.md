# Signal-detect limit transient: ss_hot samples stop with every node NaN

## Failure

In the clean-clone CI runs on commits 8ed613a, 2019971, c9454b0 and ea799dd, the signal-detect limit transient of
ss_hot mismatch samples 4, 9 and 10 stopped with a time step too small, and ngspice named stage 1's DAC switch
(`trouble with xafe.xchain.xstage1.xqs2n`). With the circuits of commit 336576d and the limit check run by the
offset bench on its own trim (stage 1 extracted, the rest schematic), sample 4 (trim code 30) still stops at 4.918
ns from both starts, while samples 9 and 10 (codes 26 and 19) run through from their first start.

## Cause

The device that ngspice names is not where the run fails. At the stop every device of stage 1 reads NaN (vbe, ic and
the junction capacitances of xqs2n, xqs3n and xqs2p, printed with `show` after the stop), so the whole solution has
turned NaN. With self-heating off on the DAC switches, sample 9 stops at 4.523 ns naming xqs2n while it is off (bit
2 clear), and with self-heating off in the clock buffer sample 4 stops at 4.91845 ns naming a stage-1 cascode.

The self-heating node of the DAC switch is not the stiff node either. The conducting switch of a pair dissipates 6.7
to 7.5 uW (bit 0) up to 245 to 257 uW (bit 5), and xqs2n 28 to 31 uW, a static rise of 0.08 to 2.9 K (operating
points at codes 31 and 32, ss_hot and ff_cold, stage 1 extracted). With self-heating off on the 14 switch,
fixed-unit and dummy HBTs (selft=0 on the extracted instances), sample 4 stops at 4.91844 ns against 4.91841 ns with
it on. The stop is deterministic: KLU and itl4 = 100 stop at the same instant. Changes that alter the waveform move
it: the trapezoidal rule stops sample 4 at 3.33 ns and trtol = 50 at 2.73 ns, and self-heating off on every HBT of
stage 1 runs sample 4 through but stops sample 9 at 4.533 ns. What first turns the solution NaN is not found.

## Fix

After a stop with a time step too small, the limit transient runs once more from its first start with the time step
held to 5 ps, before it tries the start held at the code sweep's solution. An operating point that fails still goes
straight to the held start. A 5 ps run takes about twice the CPU time of a 20 ps one (66 to 79 s on samples 4 and 9,
against 30 to 54 s for the 20 ps runs of the 10 samples), so it is kept as a retry and not made the default. A 5 ps
retry was tried on 2026-12-21 after the held start, which had spent minutes in gmin stepping, and ran into the
bench's time-out; from the plain start it needs none of that.

With this retry every sample of a 10-sample ss_hot run gave values and met both limit rows (`signoff sim
signoff/lane.toml offset --corner ss_hot --samples 10 -j 1` on commit a907116, stage 1 extracted, the rest
schematic). Sample 4 took the 5 ps retry, and sample 8 the trim sweep from code 63.

| ss_hot sample | trim code | residual (mV) | asserted after (ns) | released after (ns) |
|---|---|---|---|---|
| 4 | 30 | -0.313 | 7.196 | 12.287 |
| 9 | 26 | 0.026 | 6.593 | 12.985 |
| 10 | 19 | -0.110 | 7.587 | 11.598 |
| all 10 | 19 to 35 | -0.492 to 0.192 | 6.593 to 15.617 | 7.821 to 12.985 |

The bench's retry lines now give the failed attempt's log and a short cause in place of ngspice's own error line.
signoff reads a line such as `Timestep too small` in a bench's output as a failed run, so a sample that passed on a
retry would have been lost.
