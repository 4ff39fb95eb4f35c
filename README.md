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

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the run that made it. Rows of the
specification that are not met or not built yet are listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

## Set-up

The project needs the `signoff` sign-off command, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`, as
installed on this machine. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. The Python
packages are installed into `.venv` by the Makefile.

```
make lane     # the transistor lane at the typical corner
make test     # measurement tests, then signoff run signoff/lane.toml
```

`make ac`, `make op`, `make demux`, `make sd`, `make tree`, `make loop` and `make channel` run one bench at
one corner (`CORNER=ss_hot` and so on). The lane takes about 15 CPU minutes a corner. The plots in doc/ are
drawn by scripts in benches/: `doc/channel_loss.png` by `channel_check.py` and `doc/lane_eye_tt.png` by
`lane_plot.py` (`make eye`, after `make lane`).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file, and the hierarchy files rx_chain, rx_afe, cml_deser and cmos_deser |
| benches/ | ngspice decks, the lane script and the channel check |
| tools/ | PRBS7 source and the lane's measurements |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | lane.toml, the locked limits and the pending list |
| doc/ | datasheet, design review, design failure notes and plots |
