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

Every figure comes from the schematic (no block is drawn yet), from the `signoff run signoff/lane.toml` that
`make test` makes, worst over the four corners (tt, ss_hot, ss_cold, ff_cold) unless a corner is named. The
lane simulates 280 bits a corner, so its error counts prove no low error rate. Rows of the specification that
are not met or not built yet are listed in `signoff/pending`, which CI prints.

| figure | result | limit | bench |
|---|---|---|---|
| PRBS7 errors from 25 mVppd at the four 2.5 Gb/s outputs, lane on transistors | 0 over 127 distinct bits at every corner | 0 | lane |
| errors in the transistor tree's words | 0 over 56 bits at tt and ff_cold, 12 at ss_hot and 11 at ss_cold over 32 (open) | 0 | lane |
| energy, both supplies, four trees | 17.4 pJ/bit at tt | at most 25 | lane |
| sampling instant to the eye edges | at least 33 ps and 50 ps | at least 15 ps each (own row) | lane |
| gain, pad to chain output, loop closed | 40.5 dB (ss_hot) to 46.6 dB (ff_cold) | at least 38 dB | ac |
| bandwidth, pad to chain output | 13.6 GHz (ss_hot) | at least 6 GHz | ac |
| lower cutoff of the offset loop | 1.14 MHz (ff_cold) | at most 2 MHz | ac |
| least stage bandwidth with its real load | 25.9 GHz (stage 4, ss_hot) | at least 18.5 GHz (own row) | ac |
| signal detect asserts | 18 mVppd (ss_hot), 13 at tt | at most 20 mVppd | sd |
| signal detect releases | 6 mVppd (ff_cold), 8 at tt | at least 5 mVppd | sd |
| HBT Vce, highest and lowest conducting | 1.52 V and 0.55 V | 1.6 V and 0.4 V (own rows) | op |
| HBT Vbc, highest | 0.25 V | 0.3 V (own row) | op |
| demux setup and hold margin | 105 ps and 88 ps | at least 30 ps (own rows) | demux |
| channel loss at 5 GHz, pulse against inverse FFT of S21 | 3.00 dB, 0.03 % | 2.95 to 3.05 dB, 1 % (own rows) | channel |

The datasheet (doc/datasheet.md) gives the ports, the bit order and the lane's figures at each corner. The design
review with the test that covers each finding is in doc/design_review.rst, and each design failure met so far has
a note in doc/failures/.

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
