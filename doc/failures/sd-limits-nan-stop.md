# Signal-detect limit transient: ss_hot samples stop with every node NaN

## Failure

In the clean-clone CI runs on commits 8ed613a, 2019971, c9454b0 and ea799dd, the signal-detect limit transient of
ss_hot mismatch samples 4, 9 and 10 stopped with a time step too small, and ngspice named stage 1's DAC switch
(`trouble with xafe.xchain.xstage1.xqs2n`). On commit 336576d, with the limit check run by the offset bench on its
own trim (stage 1 extracted, the rest schematic), samples 4 and 9 still stop, at 4.918 and 4.523 ns (trim codes 30
and 26), from both starts and from the start held at the code sweep's solution. Sample 10 (code 19) now runs
through from its first start.

## Cause

The device that ngspice names is not where the run fails. At the stop every device of stage 1 reads NaN (vbe, ic
and the junction capacitances of xqs2n, xqs3n and xqs2p, printed with `show` after the stop), so the whole solution
has turned NaN. xqs2n is named whether it conducts (sample 4, bit 2 set) or not (sample 9, bit 2 clear), and with
self-heating off in the clock buffer the same stop at 4.91845 ns names a stage-1 cascode instead.

The self-heating node of the DAC switch is not the stiff node either. The conducting switch of a pair dissipates
6.7 to 7.5 uW (bit 0) up to 245 to 257 uW (bit 5), and xqs2n 28 to 31 uW, a static rise of 0.08 to 2.9 K (operating
points at codes 31 and 32, ss_hot and ff_cold, stage 1 extracted). With self-heating off on the 14 switch,
fixed-unit and dummy HBTs (selft=0 on the extracted instances), sample 4 stops at 4.91844 ns against 4.91841 ns with
it on. The stop is deterministic: KLU and itl4 = 100 stop at the same instant. Changes that alter the waveform
move it: the trapezoidal rule stops sample 4 at 3.33 ns and trtol = 50 at 2.73 ns, while self-heating off on every
HBT of stage 1 runs sample 4 through but stops sample 9 at 4.533 ns. What first turns the solution NaN is not
found.

## Fix

After a stop with a time step too small, the limit transient runs once more from its first start with the time
step held to 5 ps, before it tries the start held at the code sweep's solution. An operating point that fails
still goes straight to the held start. The 5 ps run costs about twice the CPU time of the 20 ps one (76 and 79 s
for samples 4 and 9), so it is kept as a retry and not made the default. A 5 ps retry was tried on 2026-12-21 after
the held start, which had spent minutes in gmin stepping, and ran into the bench's time-out; from the plain start
it needs none of that.

| ss_hot sample | trim code | residual (mV) | asserted after (ns) | released after (ns) | run |
|---|---|---|---|---|---|
| 4 | 30 | -0.313 | 7.196 | 12.287 | 5 ps retry |
| 9 | 26 | | | | 5 ps retry |
| 10 | 19 | -0.110 | 7.586 | 11.598 | first start |

These are offset bench runs of one sample each outside signoff, with signoff's header for the sample's seed
(stage 1 extracted, the rest schematic, working tree on commit 336576d).

The bench's retry lines now give the failed attempt's log and a short cause in place of ngspice's own error line.
signoff reads a line such as `Timestep too small` in a bench's output as a failed run, so a sample that passed on a
retry would have been lost.
