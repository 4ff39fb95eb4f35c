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

RESULTS_TABLE

## Set-up

The project needs the `signoff` sign-off command, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13 and Verilator 5.046, as installed on this machine. Only a run of `signoff run` whose last line is
SIGNOFF PASS is signed off. The Python packages are installed into `.venv` by the Makefile.

```
make lane     # model, logic and the transistor lane at the typical corner
make test     # measurement tests, then signoff run signoff/lane.toml
```

`make model`, `make logic`, `make ac`, `make op`, `make demux`, `make sd`, `make tree`, `make loop`, `make channel`
and `make chain` run one bench at one corner (`CORNER=ss_hot` and so on). The longer sweeps are `make
offset-samples`, `make sd-mismatch`, `make tree-release-sweep` and `make loop-sensitivity`, and their recorded
results are in doc/sweeps.md. `make sources` writes the generated bench parts again from their scripts. The
plots in doc/ are drawn by scripts in benches/: `doc/channel_loss.png` by `channel_check.py` and
`doc/lane_eye_tt.png` by `lane_plot.py` (`make eye`, after `make lane`).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file, and the hierarchy files rx_chain, rx_afe, cml_deser and cmos_deser |
| rtl/ | rx_ctrl, one module a file |
| tb/ | the logic's testbenches: reset, latency, registers, table search and the closed loop on the model |
| model/ | the real-number model, one module a block under slice_model |
| benches/ | ngspice decks, the command scripts that run them, and the model's characterisation |
| tools/ | PRBS7 source and the measurements of the lane, tree, offset and signal detect |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | lane.toml, the locked limits and the pending list |
| doc/ | datasheet, design review, sweeps, design failure notes and plots |
