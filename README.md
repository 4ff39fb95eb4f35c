# demlarx receive slice

demlarx is a 10 Gb/s NRZ receive slice in IHP SG13G2 for the line side of an optical module's retimer. It takes
the TIA output at the pad, limits it in a four-stage npn13G2 CML chain with on-chip offset cancellation and a
6-bit trim DAC, samples it at half rate, demultiplexes it in CML to four 2.5 Gb/s streams and converts them to
1.2 V CMOS for four 1:8 trees, which deliver 32 bits at 312.5 Mb/s. The data path runs on 2.5 V, bias, control
and the trees on 1.2 V.

```
            channel      rx_afe (2.5 V, npn13G2 CML)                                      1.2 V CMOS
 TIA -RLGC- pad+esd -term- stage1 -ef- stage2 -ef- stage3 -ef- stage4 -+- sampler_r ---------- demux_a -+- c2c x4 - tree8 x4 - d[31:0]
  50 ohm    200 fF       ^ sum pair, trim DAC  |                |      +- sampler_f - retime - demux_b -+   own /2 /4 /8
                         |                     sd_rect, sd_cmp  ef4                         ^               ^
                         +-- ofs_amp (rhigh + cap_cmim integrator) --+         win_cmp       |               |
 5 GHz clock - clk_buf ------------------------ samplers, retime, div2 (2.5 GHz) ------------+--- c2c ------+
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

Stage 1 with its summing pair and trim DAC is drawn (layout/). It passed the kit's DRC and LVS and its bandwidth
row in `signoff run signoff/stage1.toml` on commit 5c25c2e (SIGNOFF PASS), and every bench of signoff/lane.toml
simulates its extraction. The clean-clone
CI run started on 2026-12-20 at 23:34 on commit 8ed613a printed these lane figures with stage 1 extracted: 0 bit
errors over 127 distinct bits and 0 word errors over 56 bits at every corner, latency 12.44 ns (ff_cold) to
12.92 ns (ss_hot), energy 17.99 pJ/bit at tt, and eye margins of at least 45.5 ps (left, ss_cold) and 39.0 ps
(right, ss_hot). The table below is from the earlier run on commit 50b4f46, before stage 1 was drawn, on the
schematic.

The figures below were printed by the clean-clone CI run of 2026-12-20 on commit 50b4f46 (`.ci/run`, which ran
the measurement tests and `signoff run signoff/lane.toml`; its last line was SIGNOFF OPEN, every failing row being
listed in `signoff/pending`). It took 3075 s on 8 cores (from the start of the run to its log's last line), over the plan's 30 minutes (listed). Every
transistor figure is from the schematic; the model's figures are marked as such. Rows that are not met, or not
built yet, are listed in `signoff/pending`, which CI prints. The lane simulates 280 bits a corner, so its error
counts prove no low error rate.

| figure | result | limit | bench |
|---|---|---|---|
| PRBS7 errors from 25 mVppd at the four 2.5 Gb/s outputs, lane on transistors, code and phase from the logic on the model | 0 over 127 distinct bits at every corner | 0 | lane |
| errors in the transistor tree's words | 0 over 56 bits at every corner | 0 | lane |
| latency, pad to the 64-bit word | 12.44 ns (ff_cold) to 12.92 ns (ss_hot), of which 6.4 ns are the logic's | at most 28 ns | lane and logic |
| energy, both supplies, four trees | 17.97 pJ/bit at tt | at most 25 | lane |
| model eye height at the sampler input against transistors | 2.5 % (ff_cold) to 3.6 % (ss_hot) | at most 20 % | lane (model and schematic) |
| model against transistors: stage-2 eye, sampling instant, data and clock delays | 5.3 %, 3.2 ps, 3.6 ps and 0.03 ps at worst | 20 %, 10 ps, 5 ps, 5 ps (own rows) | lane (model and schematic) |
| sampling instant to the eye edges | 45.8 ps (left, ss_cold) and 38.9 ps (right, ss_hot) at worst | at least 15 ps each (own rows) | lane |
| PRBS7 at 800 mVppd, chain and samplers | 0 errors over 127 bits at every corner | 0 | chain |
| residual offset after trim, 10 mismatch samples a corner | at most 0.71 mV (tt sample 9) over 40 samples | at most 1.5 mV | offset |
| logic bench on the model | 1 failure of 9 cases (lit at 800 mVppd with -12.6 mV, see pending), reset test 0 unknown of 89 bits | 0 failures | logic (model at tt, RTL) |
| gain, pad to chain output, loop closed | 40.5 dB (ss_hot) to 46.6 dB (ff_cold) | at least 38 dB | ac |
| bandwidth, pad to chain output | 14.1 GHz (ss_hot) | at least 6 GHz | ac |
| lower cutoff of the offset loop | 1.14 MHz (ff_cold) | at most 2 MHz | ac |
| least stage bandwidth with its real load | 32.4 GHz (stage 4, ss_hot) | at least 18.5 GHz (own row) | ac |
| signal detect asserts, nominal | 16 mVppd (ss_hot), 12 at tt | at most 20 mVppd | sd |
| signal detect releases, nominal | 6 mVppd (ff_cold), 8 at tt | at least 5 mVppd | sd |
| signal detect over 10 mismatch samples a corner | asserted at 20 and released at 5 mVppd on 37 of 40 runs; 3 runs give no value (listed) | every sample (own rows) | sd_limits |
| HBT Vce, highest and lowest conducting | 1.455 V and 0.554 V | 1.6 V and 0.4 V (own rows) | op |
| HBT Vbc, highest | 0.255 V | 0.3 V (own row) | op |
| demux setup and hold margin, both div2 phases | 104.8 ps and 87.5 ps | at least 30 ps (own rows) | demux |
| trim DAC range, smaller side | 12.4 mV at tt, 16.1 at ss_hot, 12.0 at ss_cold, 9.7 at ff_cold | 3.6 sigma of the 300-sample offset (own rows) | loop |
| tree timing: setup and hold, divider slack, retiming, release, word register | 128 ps at least (divider slack, ss_cold) | at least 100 ps (own rows) | tree |
| converter matching | 24.9 ps at ss_cold, 5.5 to 8.9 ps elsewhere | at most 20 ps (own row, listed) | tree |
| channel loss at 5 GHz, pulse against inverse FFT of S21 | 3.00 dB, 0.03 % | 2.95 to 3.05 dB, 1 % (own rows) | channel |

## Set-up

The project needs the `signoff` sign-off command, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13, Verilator 5.046, KLayout 0.30, Magic and Netgen, as installed on this machine. Only a run of `signoff run` whose last line is
SIGNOFF PASS is signed off. The Python packages are installed into `.venv` by the Makefile.

```
make lane     # model, logic and the transistor lane at the typical corner
make layout   # stage 1's GDS into build/layout/
make test     # the GDS, measurement tests, then signoff run on signoff/lane.toml and signoff/stage1.toml
```

`make model`, `make logic`, `make ac`, `make op`, `make demux`, `make sd`, `make tree`, `make loop`, `make channel`
and `make chain` run one bench at one corner (`CORNER=ss_hot` and so on). The longer sweeps are `make
offset-samples`, `make sd-mismatch`, `make tree-release-sweep` and `make loop-sensitivity`, and their recorded
results are in doc/sweeps.md. `make sources` writes the generated bench parts again from their scripts. The
plots in doc/ are drawn by scripts in benches/: `doc/channel_loss.png` by `channel_check.py` and
`doc/lane_eye_tt.png` by `lane_plot.py` (`make eye`, after `make lane`). `doc/stage1_layout.png` is drawn from the
built GDS by layout/plot.py (`make layout-plot`).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file, and the hierarchy files rx_chain, rx_afe, cml_deser and cmos_deser |
| rtl/ | rx_ctrl, one module a file |
| tb/ | the logic's testbenches: reset, latency, registers, table search and the closed loop on the model |
| model/ | the real-number model, one module a block under slice_model |
| layout/ | the klayout.db script that draws stage 1, and its plot |
| benches/ | ngspice decks, the command scripts that run them, and the model's characterisation |
| tools/ | PRBS7 source and the measurements of the lane, tree, offset and signal detect |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | lane.toml, stage1.toml for the drawn stage 1, the locked limits and the pending list |
| doc/ | datasheet, design review, sweeps, design failure notes and plots |
