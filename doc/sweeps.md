# Sweeps outside CI

The sweeps below take longer than CI allows. Each is a make target, and its result is recorded here with the
circuits it ran on. Every figure comes from the schematic with the mismatch models of ihp-sg13g2 0.3.0 where
samples are named. A sweep that was cut short says so.

## Chain offset before trim

`make offset-samples` runs the chain with the loop held at code 32 on 300 mismatch samples a corner and prints
the input-referred offset. It ran on the circuits of commit 35d08f2, with stage 4 loaded by 30 fF in place of
the samplers. The DAC is sized from it to at least 3.6 sigma at every corner (rows `dac_range_tt` to
`dac_range_ff_cold`).

| corner | samples | mean (mV) | sigma (mV) | worst (mV) | 3.6 sigma (mV) | DAC range, loop bench (mV) |
|---|---|---|---|---|---|---|
| tt | 300 | 0.20 | 3.04 | 10.32 | 10.95 | -12.82 / +12.42 |
| ss_hot | 300 | 0.27 | 3.92 | 13.47 | 14.10 | -16.60 / +16.09 |
| ss_cold | 300 | 0.19 | 2.71 | 9.22 | 9.74 | -12.35 / +11.95 |
| ff_cold | 298 | 0.16 | 2.40 | -8.14 | 8.63 | -9.99 / +9.67 |

At ff_cold two samples (268 and 289) found no operating point at the first point of the sweep and are left out.
Sample 35 at tt was first refused by an earlier log check although its operating point had converged, and was
run again by itself.

## Signal detect over mismatch

`make sd-mismatch SD_CORNERS=ss_hot SD_SAMPLES=3` searched assert and release in 2 mVppd steps on three samples at
ss_hot, each at its trimmed code, on the circuits of commit 8ee03ca. The search over ten samples at every corner
was not run.

| sample | code | assert (mVppd) | release (mVppd) |
|---|---|---|---|
| 1 | 32 | 16 | 10 |
| 2 | 37 | 16 | 10 |
| 3 | 30 | 18 | 12 |

Sample 3 lies outside the planned band (assert 10 to 16, release 6 to 10) and inside the specification's limits.

## Loop sensitivity with data

`make loop-sensitivity` holds the offset loop, runs the chain from the channel with PRBS7 at 25 and 800 mVppd, and
prints the change of the with-data ef4 average per mV of input offset. It ran on the circuits of commit d45d25d
with stage 1 extracted, one corner at a time.

| corner | 25 mVppd (mV per mV) | 800 mVppd (mV per mV) |
|---|---|---|
| tt | 9.40 | 0.246 |
| ss_hot | 11.02 | 0.273 |
| ss_cold | 7.73 | 0.198 |
| ff_cold | 8.89 | 0.232 |

The sensitivity falls from the small-signal gain to about 8 to 11 at 25 mVppd and to about a quarter at 800 mVppd,
which is why the search runs on a dark line (DR-3). An earlier run on the schematic of stage 1 (commit 64851bc)
gave the same figures within 3 %, except that the 800 mVppd run at ss_hot stopped with a time step too small at
stage 1's cascode and gave no value.

## Release of the four trees

`make tree-release-sweep` runs the tree bench's converters, tree_rst and four whole trees with their capture flops.
It moves the rise of rst_n from 2.10 to 2.50 ns in 10 ps steps (41 positions) at ss_hot, ss_cold and ff_cold, with
mismatch seed n + 1 at step n. A run passes when every tree's reset falls once and, across the four trees, the first
divider edges after the release and the first ck312 rise and fall lie within 200 ps of each other, with ck312 high
for 1.6 ns within 200 ps. A run whose simulation or measurement fails counts as a failure. Each run stops at 8.4 ns,
shortly after the latest position's first word load. The trees, tree_rst and the capture flops power up in the
first 100 ps of the transient, held in reset (design note on the release sweep's operating point).

It ran on 2026-12-21 on the schematic with the clock converter c2c_ck and its duty restorer, as
`benches/tree_release_sweep.py` invocations of one corner and a list of steps each (`--jobs` 1 to 6). 41 of its 123
runs ran on commit c9454b0, and the other 82 (ss_cold steps 31 to 40, ss_hot steps 5, 6, 8 to 10 and 14 to 40, and
ff_cold's steps but step 2) on commit ea799dd, whose trees, converters, tree_rst and sweep deck are those of
c9454b0. The results below are those of `benches/tree_release_sweep.py --measure-only` over all 123 runs.

| corner | steps run | passed | ck25 high phase | first divider edges apart | ck312 apart | least release setup |
|---|---|---|---|---|---|---|
| ss_cold | 0 to 40 | 41 of 41 | 200.3 to 223.6 ps | at most 3.4 ps | at most 38.3 ps | 193.9 ps |
| ss_hot | 0 to 40 | 41 of 41 | 203.1 to 215.0 ps | at most 3.7 ps | at most 36.5 ps | 189.5 ps |
| ff_cold | 0 to 40 | 41 of 41 | 191.1 to 209.5 ps | at most 3.3 ps | at most 19.6 ps | 283.6 ps |

Every run found its operating point, and in every run the four trees left reset on the same ck25 edge. When rst_n
rose shortly before a falling ck25 edge, the synchroniser missed that edge and the trees left reset on the fifth
falling edge counted from it; when it rose earlier, they left on the fourth. The synchroniser's decision point lies
between 122 and 134 ps before the edge at ss_hot (steps 31 and 30), between 116 and 126 ps at ss_cold (steps 32 and
31) and between 50 and 61 ps at ff_cold (steps 27 and 26). The runs on either side of it passed with the four
trees' first ck312 edges at most 26.3 ps apart.

The earlier record, on the circuits of commit 9e62ed4 with c2c as clock converter and the whole deck in the
operating point, passed 23 of 41 positions at ss_hot and 10 of the first 29 at ss_cold. Its failures came from
the clock converter's duty under mismatch (ck25 high for 117 to 296 ps at ss_hot) and from operating points that
failed on 9 seeds at ss_hot and 15 at ss_cold (design notes on the clock converter's duty under mismatch and on
the release sweep's operating point). In that record the synchroniser at ss_hot took a falling ck25 edge only
when rst_n rose at least about 156 ps before it.

## Bias core spread

A hand run of 200 mismatch samples of the bias core at ss_hot (not a make target) gave 4.7 % sigma on the tail
current and 5.1 % on the follower sinks. At about 0.28 dB of gain per percent of tail current this is about
1.3 dB of gain sigma against 2.4 dB of margin to the gain row.

## Crossed corners

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI and
on the circuits of commit 6840f8a. X1 is slow and cold at high supply (`--corner ss_cold --at vdd=2.625 --at
vddl=1.26`) and X2 fast and hot at low supply (`--corner ff_cold --at temp=95 --at vdd=2.375 --at vddl=1.14`).
X3 (ff MOS and bcs HBT with wcs resistors and capacitors, -20 C, 2.625 V) and X4 (ss MOS and wcs HBT with bcs
resistors and capacitors, 95 C, 2.375 V) were run with an edited corner header, because signoff refuses `at` on
res, cap and hbt for a deck that does not read them.

| bench | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| ac: gain (dB), bandwidth (GHz), lower cutoff (MHz), stage 4 (GHz) | 43.07, 15.26, 0.581, 35.1 | 43.49, 19.65, 0.808, 44.4 | 48.49, 18.90, 0.864, 41.9 | 38.56, 15.69, 0.513, 36.8 |
| demux: clock swing (mV), least setup / hold (ps), stream errors, div2 phase step (ps) | 324.9, 108.8 / 88.3, 0, 200 | 452.9, 105.9 / 91.7, 0, 200 | 351.8, 106.5 / 91.0, 0, 0.02 | 408.2, 108.3 / 88.5, 0, 200 |
| loop: LSB (mV), DAC range (mV), fine range (LSB), window (codes) | 0.384, -12.3 / +11.9, +4.45 / -4.04, 5 | 0.448, -14.3 / +13.9, +3.86 / -3.93, 5 | 0.302, -9.65 / +9.34, +4.50 / -4.16, 4 | 0.543, -17.4 / +16.8, +3.98 / -3.52, 5 |
| op: vce max / min (V), vbc max (V), tail vds (V) | 1.516 / 0.693, 0.185, 0.394 | 1.224 / 0.529, 0.249, 0.389 | no operating point at zero input | 1.278 / 0.560, 0.260, 0.343 |
| chain at 800 mVppd: errors / bits, eye margins (ps), clock swing (mV) | 0 / 127, 33.1 / 59.4, 325 | 0 / 127, 37.8 / 54.0, 454 | 0 / 127, 36.1 / 56.2, 351 | 0 / 127, 34.0 / 57.6, 408 |

No block stopped working at a crossing. The thin cases are the gain at X4 (0.56 dB over its limit), the fine range
of -3.52 steps at X4, and X3, where the op bench found no operating point at zero input (before the op bench's
nodeset) and the demux bench's second run landed in the same div2 phase. The tree, sd and offset benches were not
run at the crossings then.

The tree, sd and offset benches were then run at the crossings on the present circuits (tree_rst with
single-phase synchroniser flops), outside CI, on the schematic: X1 and
X2 by `signoff sim signoff/lane.toml BENCH` with the `--corner` and `--at` settings above (the offset bench with
`--samples 2`), X3 and X4 by the bench's deck or command on a copy of the ff_cold or ss_hot corner header with the
resistor and capacitor sections exchanged (the offset bench on mismatch sample 1's header).

| bench | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| tree: words wrong of 5, converter matching (ps), least timing slack (ps) | no operating point (every stepping failed) | 0, 7.8, 151.7 (divider) | 0, 9.7, 131.4 (release hold) | 5 of 5 wrong, 6.8 |
| sd: assert / release (mVppd) | 14 / 8 | 14 / 8 | asserted at 20 and released at 5 (limits); the nominal search found assert below its lowest level of 8 | 22 / 14: assert over the 20 mVppd limit |
| offset: residual (mV), loop-amplifier offset (mV) | 0.51, 0.92 (2 samples) | 0.48, 0.67 (2 samples) | 0.54, 0.66 (sample 1) | 0.39, 0.97 (sample 1) |

At X4 the tree's shift register loses bits (design note on tree8's shift clock at X4): ckfall's high phase falls
to 135 ps. Skewed ckfall drivers mended it in the tree bench, but the op bench then found no operating point at
ff_cold in CI, so they were withdrawn. Still open, and listed in signoff/pending: the tree bench's operating point
at X1, the tree's words at X4, and signal detect's assert level of 22 mVppd at X4 (ss transistors, wcs HBTs, bcs
passives, 95 C, 2.375 V).

The tree bench was run again at the crossings on the circuits of commit c7b1f33 (tree8's ckfall drivers skewed
again, the tree and op benches' rshunt at 1 Gohm), in the same way, on the schematic.

| bench | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| tree: words wrong of 5, converter matching (ps), least timing slack (ps) | 0, 20.1, 134.2 (divider) | 0, 7.8, 151.7 (divider) | 0, 9.7, 131.4 (release hold) | 0, 6.8, 144.4 (divider) |

The tree bench now finds its operating point at X1, and the tree's words are right at X4, where ckfall's shortest
high phase is 150 ps. At X1 the converter matching of 20.1 ps missed its 20 ps, as at ss_cold. With the clock
converter c2c_ck, the row at X1 (tree_c2c_match_x1) gave 17.6 ps in the clean-clone CI run on commit c9454b0, and
is met.

Signal detect at X4 asserted at 18 and released at 10 mVppd after its release lift was given a slope with
temperature (design note on signal detect's assert level at X4), on the circuits of commit c7b1f33, schematic,
code 32, run as above. The four corners then gave 12 / 6 (tt), 14 / 8 (ss_hot), 14 / 8 (ss_cold) and 10 / 6
(ff_cold).
