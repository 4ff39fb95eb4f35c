# demlarx receive slice

demlarx is a 10 Gb/s NRZ receive slice in IHP SG13G2 for the line side of an optical module's retimer. It takes the
TIA output at the pad, limits it in a four-stage npn13G2 CML chain with on-chip offset cancellation and a 6-bit
trim DAC, samples it at half rate, demultiplexes it in CML to four 2.5 Gb/s streams and converts them to 1.2 V CMOS
for four 1:8 trees, which deliver 32 bits at 312.5 Mb/s. The data path runs on 2.5 V, and control and the trees on
1.2 V.

```
            channel      rx_afe (2.5 V, npn13G2 CML)                                      1.2 V CMOS
 TIA -RLGC- pad+esd -term- stage1 -ef- stage2 -ef- stage3 -ef- stage4 -+- sampler_r ---------- demux_a -+- c2c x4 - tree8 x4 - d[31:0]
  50 ohm    200 fF       ^ sum pair, trim DAC  |                |      +- sampler_f - retime - demux_b -+   own /2 /4 /8
                         |                     sd_rect, sd_cmp  ef4                         ^               ^
                         +-- ofs_amp (rhigh + cap_cmim integrator) --+         win_cmp       |               |
 5 GHz clock - clk_buf ------------------------ samplers, retime, div2 (2.5 GHz) ------------+--- c2c_ck ---+
```

The offset cancellation is split in range. The trim DAC removes the static offset in 0.4 mV steps, so the
continuous loop needs only about four steps of range. Its gain is therefore small, and an on-chip rhigh and
cap_cmim integrator sets the lower cutoff below 2 MHz without an external capacitor.

The slice trains itself. rx_ctrl, the SystemVerilog logic in rtl/, finds the DAC code by searching both edges of
the loop's window on a dark line, debounces signal detect, squelches the output while the line is dark, checks
PRBS7 and pairs the trees' words into a 64-bit word at 156.25 MHz. A real-number SystemVerilog model of every
analog block (model/) is characterised from the transistors at each corner in the same run, and the logic runs
on it. The transistor lane then uses the code that the logic found and the clock phase at the model's eye
centre, and starts its integrator from the model's with-data state.

## Results

The figures below were printed by the clean-clone run of `.ci/run` of 2026-12-22 on commit 111e29d, which drew
stage 1's GDS, ran the 880 measurement tests and then `signoff run` on signoff/lane.toml and signoff/stage1.toml.
In every bench that contains it, stage 1 with its summing pair and trim DAC was simulated from its extracted layout
(capacitance only), and every other block from its schematic with estimated wire loads. Figures of the real-number
model are marked as such. The lane simulates 280 bits a corner, so its error counts prove no low error rate.

That run had the machine (8 cores) to itself. It exited 0 after 3901 s of wall time and 438 CPU-minutes (26070 s
user and 208 s system time, as `time` printed them). Its rows took 3018 s, the lane's three planted faults 749 s and
stage 1's one 4 s, and all four faults were caught. signoff/lane.toml ended SIGNOFF OPEN and signoff/stage1.toml SIGNOFF PASS. The runs that its benches
made took about 395 minutes, most of them in the offset bench (122, 40 mismatch samples), the lane (93, four
corners), the converter bench (58, 40 samples), the clock bench (33) and the model bench (28). The rows it did not
meet are all listed in `signoff/pending` (CI prints it): converter matching over mismatch at every corner, ck25's
high phase over mismatch at ss_hot and ss_cold, and the op bench's zero-input operating point at ff_cold. The cost is over the 220 CPU-minutes
that a run on two cores may take, which is also listed. The datasheet in doc/ gives every figure at each corner.

The last whole run, the clean-clone run of `.ci/run` of 2026-12-23 on commit 95f4885, also had the machine (8 cores)
to itself. Its code differs from 111e29d only in documents, one test helper and tools/prbs.py's shared source builder.
It exited 0 after 4271 s of wall time and 479 CPU-minutes (28531 s user and 243 s system time, as `time` printed
them); the lane's three planted faults took 827 s and were caught, stage 1's was caught, and the same rows as above
were unmet and listed. Its bench runs were not broken down by bench, the cause of its 41 CPU-minutes more than the
run on 111e29d was not looked into, and the figures below were not rewritten from it.

| figure | result, worst corner | limit | bench |
|---|---|---|---|
| PRBS7 errors from 25 mVppd at the four 2.5 Gb/s outputs, lane on transistors, code and phase from the logic on the model | 0 over 127 distinct bits at every corner | 0 | lane |
| errors in the transistor tree's words | 0 over 56 bits at every corner | 0 | lane |
| latency, pad to the 64-bit word | 12.46 ns (ff_cold) to 12.91 ns (ss_hot), of which 6.4 ns are the logic's | at most 28 ns | lane and logic |
| energy, both supplies, each of the four trees once | 17.97 pJ/bit at tt | at most 25 | lane |
| model eye height at the sampler input against transistors | 2.5 % (ff_cold) to 3.5 % (ss_hot) | at most 20 % | lane (model against transistors) |
| model against transistors: stage-2 eye, sampling instant (worse sampler), data and clock delays | 4.8 % (ss_hot), 3.4 ps (ss_cold), 3.8 ps (ss_cold) and 0.05 ps (tt) | 20 %, 10 ps, 5 ps, 5 ps (own rows) | lane (model against transistors) |
| sampling instant to the eye edges, worse of the two samplers | 46.9 ps (earlier edge, ss_cold) and 39.8 ps (later edge, ss_hot) | at least 15 ps each (own rows) | lane |
| starts used by the lane's operating point and transient | 1 at every corner | at most 1 (own row) | lane |
| model's with-data integrator state against the transistors' equilibrium | 4.39 % (tt), 4.43 % (ss_hot), 2.31 % (ss_cold), 0.22 % (ff_cold) | at most 10 % (own row) | lane |
| PRBS7 at 800 mVppd, chain and samplers | 0 errors over 127 bits at every corner | 0 | chain |
| residual offset after trim, 10 mismatch samples a corner | 0.54 mV (ss_cold sample 3) over 40 samples | at most 1.5 mV | offset |
| loop-amplifier offset with ef4's, same samples | 1.46 mV (ff_cold sample 10) over 40 samples | at most 2 mV (own row) | offset |
| logic bench on the model | 0 failures of 9 cases, reset test 0 unknown of 89 bits | 0 failures | logic (model at tt, RTL) |
| gain, pad to chain output, loop closed | 40.46 dB (ss_hot) to 46.59 dB (ff_cold) | at least 38 dB | ac |
| bandwidth, pad to chain output | 13.91 GHz (ss_hot) | at least 6 GHz | ac |
| lower cutoff of the offset loop | 1.14 MHz (ff_cold) | at most 2 MHz | ac |
| least stage bandwidth with its real load | 32.4 GHz (stage 4, ss_hot), stage 1 36.3 GHz (ss_hot) | at least 18.5 GHz (own rows) | ac, and stage1 on its own |
| signal detect asserts, nominal | 14 mVppd (ss_hot and ss_cold), 12 at tt | at most 20 mVppd | sd |
| signal detect releases, nominal | 6 mVppd (tt and ff_cold) | at least 5 mVppd | sd |
| signal detect over 10 mismatch samples a corner, at each sample's own trimmed code | asserted at 20 and released at 5 mVppd on 40 of 40 samples | every sample (own rows) | offset |
| HBT Vce, highest and lowest conducting | at ff_cold the zero-input operating point is not found (listed); the other three corners meet both | 1.6 V and 0.4 V (own rows) | op |
| HBT Vbc, highest | met at tt, ss_hot and ss_cold, no value at ff_cold (listed) | 0.3 V (own row) | op |
| NMOS current source Vds, least | met at tt, ss_hot and ss_cold, no value at ff_cold (listed) | at least 0.25 V (own row) | op |
| demux setup and hold margin, both div2 phases | 106.0 ps (ff_cold) and 87.0 ps (ss_hot) | at least 30 ps (own rows) | demux |
| clock swing at the latches | 319.9 mV (ss_cold) | at least 300 mV (own row) | demux |
| trim DAC range, smaller side | 12.4 mV at tt, 16.1 at ss_hot, 12.0 at ss_cold, 9.7 at ff_cold | 3.6 sigma of the 300-sample offset (own rows) | loop |
| summing pair's range and window width | +4.03 / -3.65 LSB, window 4.09 to 4.47 LSB | at least 3.5 LSB either way, 3 to 5.5 LSB (own rows) | loop |
| tree timing: setup and hold, divider slack, retiming, release, word register | 130.5 ps at least (divider slack, ss_cold) | at least 100 ps (own rows) | tree |
| converter matching without mismatch | 8.4 ps at tt, 1.9 to 8.4 ps over the four corners, 1.8 ps at the X1 crossing | at most 20 ps (own rows) | tree |
| converter matching over 10 mismatch samples a corner | 31.7 ps worst (ff_cold sample 10), 14 of 40 samples over, listed | at most 20 ps (own row) | converter |
| ck25 high phase over 10 mismatch samples a corner | 180.8 to 210.2 ps (tt), 189.2 to 239.2 (ss_hot), 183.0 to 239.9 (ss_cold), 166.8 to 199.3 (ff_cold) | the trees' window at each corner, ss_hot and ss_cold listed (own rows) | converter |
| edges at ck25 and ck312 before the clock arrives and while it is still | 0 at every corner | 0 (own rows) | clock |
| words after the clock's start and restart | 0 wrong at every corner | 0 (own rows) | clock |
| channel loss at 5 GHz, pulse against inverse FFT of S21 | 3.00 dB, 0.032 % | 2.95 to 3.05 dB, 1 % (own rows) | channel |
| rx_ctrl through the stock OpenROAD flow, slow and fast Liberty alone, 5 % derate | 0 route violations, setup 0.145 ns at slow and 0.741 ns at fast, hold 0.287 and 0.122 ns | no violation, no negative slack | flow |
| reset test on the synthesised netlist | 0 unknown of 89 bits | 0 (own row) | flow |
| model eye height at stage 2's output from 25 mVppd | 160.5 mV (ss_hot) to 201.3 mV (ff_cold) | at least 140 mV (own row) | model |
| amplitude for an estimated 1e-12, stretch row | 5.20 mVppd at tt, 5.63 mVppd at worst (ss_hot), with 227 uV rms of input noise at tt and 0.3 ps rms of assumed jitter | at most 10 mVppd (stretch) | model |
| planted faults | 4 of 4 caught in the run on 111e29d (retime_clock_swapped, search_centre_stale_edge, la_stage_load_short, stage1_dac_collectors_crossed) | every one | faults of both configurations |

The CI run on commit c9454b0 had lost two fault verdicts to runs that did not end: the demux bench with the retime
latch's clock crossed found no operating point at ff_cold, and the characterisation's lane deck stalled with
la_stage's loads drawn short at ss_cold. Both are fixed in their benches (design notes on the demux fault's
operating point and on the characterisation's lane deck under that fault). The lane, chain and sd transients now
run at reltol 1e-3, the lane's and the chain's with KLU. Run side by side, that cut the first 6 ns of the lane at
tt from 478 to 284 s and the first 4 ns of the chain at tt from 104 to 52 s. The clean-clone CI run on commit
2019971, before the clock converter c2c_ck and these changes, had taken 5581 s alone. Against the run on c9454b0, the lane's eye margins moved by at most
0.4 ps and its eye heights by at most 3 mV, the chain's eye edges by at most 0.2 ps and its clock swing by 3 mV, and
the demux figures at ff_cold by at most 0.06 ps. The sd bench's amplitudes and the offset, loop, ac, op, tree and
flow figures did not change.

The sweep of the trees' release against rst_n (`make tree-release-sweep`, outside CI, schematic with mismatch) ran
all 123 of its runs (41 positions of rst_n in 10 ps steps at ss_hot, ss_cold and ff_cold) on commits c9454b0 and
ea799dd, whose trees and converters are the same. Every run passed, with the four trees released on one 2.5 GHz edge
and their first ck312 edges within 38.3 ps, at the positions on either side of the synchroniser's decision point
too (record of sweeps).

## Release runs

`signoff run signoff/stage1.toml --release` was run once outside CI on commit 2019971 and ended SIGNOFF PASS (DRC,
LVS, extraction, the bandwidth row and the layout fault, stage 1 extracted). `signoff run signoff/lane.toml
--release` has not been run to its end. It was started on commit 6c565ed at 12:29 UTC on 2026-12-21, during the
last 45 minutes of a CI run on c9454b0, and stopped at 13:18 UTC, before its verdict, because the two runs slowed
each other into time-outs. A release run is a whole run of every check, about as long as the CI run above on 8
cores alone, and its bar admits nothing open, while signoff/pending still holds the rows and findings listed there.

## Set-up

The project needs the `signoff` sign-off command, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog
13, Verilator 5.046, KLayout 0.30, Magic, Netgen, OpenROAD, Yosys with read_slang and the stock OpenROAD flow
scripts in `$FLOW_HOME`, as installed on this machine. Only a run of `signoff run`
whose last line is SIGNOFF PASS is signed off. The Python packages are installed into `.venv` by the Makefile.
`.ci/run` checks that these tools are present and runs `make test`.

```
make lane     # model, logic and the transistor lane at the typical corner
make layout   # stage 1's GDS into build/layout/
make test     # the GDS, measurement tests, then signoff run on signoff/lane.toml and signoff/stage1.toml
make unit     # the measurement tests alone
make signoff  # the GDS, then signoff run on signoff/lane.toml alone
```

`make model`, `make logic`, `make ac`, `make op`, `make demux`, `make sd`, `make tree`, `make loop`, `make channel`,
`make converter`, `make clock` and `make chain` run one bench at one corner, and `make flow` runs rx_ctrl through the OpenROAD flow (`CORNER=ss_hot` and so on). The longer sweeps are `make
offset-samples`, `make sd-mismatch`, `make tree-release-sweep` and `make loop-sensitivity`, and their recorded
results are in the record of sweeps in doc/. `make sources` writes the generated bench parts again from their
scripts. The plots in doc/ are drawn by scripts in benches/: `doc/channel_loss.png` by `channel_check.py` and
`doc/lane_eye_tt.png` by `lane_plot.py` (`make eye`, after `make lane`), `doc/bathtub_tt.png` by `bathtub.py`
(`make bathtub`, after `make model`) and `doc/training_trace.png` by `training_plot.py` (`make training-plot`,
after `make logic`). `doc/stage1_layout.png` is drawn from the
built GDS by layout/plot.py (`make layout-plot`).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file, and the hierarchy files rx_chain, rx_afe, cml_deser and cmos_deser |
| rtl/ | rx_ctrl, one module a file |
| tb/ | the logic's testbenches: reset, latency, registers, table search and the closed loop on the model |
| model/ | the real-number model, one module a block under slice_model  and the numpy noise budget |
| flow/ | the OpenROAD flow's configuration, constraints, hooks and run script for rx_ctrl |
| layout/ | the klayout.db script that draws stage 1, and its plot |
| benches/ | ngspice decks, the command scripts that run them, and the model's characterisation |
| tools/ | PRBS7 source and the measurements of the lane, tree, offset and signal detect |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, the planted faults in tests/faults/ and the bugs planted in the measurement code in tests/mutants/ |
| signoff/ | lane.toml, stage1.toml for the drawn stage 1, the locked limits and the pending list |
| doc/ | datasheet, design review, sweeps, design failure notes and plots |
| .ci/ | the CI entry script, run in a clean clone |
