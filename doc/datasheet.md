# demlarx receive slice datasheet

The slice receives 10 Gb/s NRZ from an optical module's TIA, limits it in a four-stage npn13G2 CML chain on
2.5 V and samples it at half rate with a 5 GHz clock. Two CML 1:2 demultiplexers give four 2.5 Gb/s streams,
which five CML-to-CMOS converters (four data, one clock) hand to four 1.2 V CMOS 1:8 trees. The trees divide
their own clocks and deliver d[31:0] at 312.5 Mb/s with clk312. The logic (rx_ctrl) captures d[31:0], pairs two
words into a 64-bit word at 156.25 MHz, and trains the slice: it finds the trim code of the offset DAC, watches
signal detect, squelches the output while the line is dark and checks PRBS7. No block is drawn yet, so every
transistor figure here comes from the schematic, and each names its bench and run.

## Ports

| port | direction | level | function |
|---|---|---|---|
| inp, inn | in | pad | data from the TIA, AC-coupled off chip, terminated in 50 ohm a side to a tap at 4/7 vcc |
| ckp, ckn | in | pad | 5 GHz clock, terminated in 50 ohm a side to a tap at about 0.725 vcc |
| vcc | supply | 2.5 V +/-5 % | CML data path, clock path, converters' input stages |
| vdd | supply | 1.2 V +/-5 % | trees, converters' output stages, comparators, DAC switches |
| gnd | supply | 0 V | substrate |
| iref | in | 100 uA into the pin | reference current from the chip's bias generator |
| trim[5:0] | in | CMOS | DAC code, offset binary, 32 is zero difference, trim[0] is the LSB |
| loop_en | in | CMOS | 0 holds the integrator at mid range, 1 closes the fine loop |
| ofs_hi, ofs_lo | out | CMOS, asynchronous | integrator above +W or below -W |
| sd_raw | out | CMOS, asynchronous | signal detect before debounce, high while a signal is present |
| rst_n | in | CMOS | chip reset, stops and clears the tree dividers |
| d[31:0] | out | CMOS, 312.5 Mb/s | four 1:8 trees, bit order below |
| clk312 | out | CMOS | tree 0's divided clock |

## Bit order

The 5 GHz clock samples even bits on its rising edge (sampler_r) and odd bits on its falling edge (sampler_f).
The retime latch moves sampler_f's output onto the rising edge, and div2's 2.5 GHz clock splits each stream in
a demultiplexer. For a serial bit 4k the four streams carry:

| stream | source | serial bit | converter and tree |
|---|---|---|---|
| 0 | demux_b, output b | 4k | c2c 0, tree 0 |
| 1 | demux_a, output b | 4k+1 | c2c 1, tree 1 |
| 2 | demux_b, output a | 4k+2 | c2c 2, tree 2 |
| 3 | demux_a, output a | 4k+3 | c2c 3, tree 3 |

div2's phase at power-up is arbitrary and shifts all four streams by two serial bits together, which the PRBS7
checker's rotation search absorbs. Tree n delivers its stream's bits on d[8n+7:8n], with d[8n] holding the
earliest bit. The trees sample on the falling edge of the 2.5 GHz CMOS clock, half a period after the data
change, and load their word register on the falling edge of clk312, so d[31:0] is stable around the rising
edge of clk312, where the logic registers it. clk312 stays low while rst_n is low. rst_n is synchronised on the
falling edges of the 2.5 GHz clock, and the first word after its release holds the samples of the third to the
tenth falling edge after rst_n rises, when rst_n rises at least 100 ps from a falling edge.

## Logic

rx_ctrl (rtl/) runs its control on clk156, which it divides from clk312 in one flop. It registers d[31:0] on the
rising edge of clk312 and pairs two words into word[63:0] on clk156, with word[32h + 4j + n] = d_h[8n + j], so
word[0] holds the earliest serial bit and h = 0 the earlier word of the pair. The first word of a pair is taken on
the clk312 edge where clk156 rises and the second where it falls, which gives the word register half a clk156
period of setup and hold. The data path has no synchroniser and no FIFO. ofs_hi, ofs_lo and sd_raw each pass two
flops on clk156. Reset is applied at once and released by two flops on clk312, and clk156 stays low in reset.

| port | direction | function |
|---|---|---|
| clk312 | in | tree 0's word clock |
| rst_n | in | asserts asynchronously, released by two flops on clk312 |
| d[31:0] | in | the trees' words, registered on the rising edge of clk312 |
| ofs_hi, ofs_lo, sd_raw | in | asynchronous, each through two flops on clk156 |
| trim[5:0] | out | DAC code, 32 after reset |
| loop_en | out | 0 in idle and bias settle, 1 otherwise |
| clk156 | out | clk312 divided by two |
| word[63:0], word_valid | out | registered on clk156, zero and not valid outside the run state |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register write on the rising edge of clk156 |
| reg_rdata[15:0] | out | registered, valid one clk156 cycle after reg_addr |

### Registers

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x0001 | [0] enable, [1] force search (self-clearing), [2] trim override, [3] clear errors (self-clearing) |
| 0x1 | STATUS | ro | | [3:0] state, [7:4] failure cause, [8] trim done, [9] lit, [10] signal (debounced), [11] search pending, [12] checker locked |
| 0x2 | TRIM | rw | 32 | [5:0] code, written by the sequencer after a search |
| 0x3 | EDGES | ro | 0x4040 | [6:0] lowest code with ofs_hi low, [14:8] lowest code with ofs_lo high, 64 where not found |
| 0x4 | ERRORS | ro | 0 | PRBS7 errors, saturating at 65535 |
| 0x5 | SD_ASSERT | rw | 512 | clk156 cycles of sd_raw high before the signal asserts (3.3 us) |
| 0x6 | SD_RELEASE | rw | 32 | clk156 cycles of sd_raw low before it releases (205 ns) |
| 0x7 | SETTLE | rw | 625 | cycles after each code change on a dark line and in the lit check (4.0 us) |
| 0x8 | SETTLE_LIT | rw | 1250 | cycles after each code change in a lit search (8.0 us) |
| 0x9 | BIAS | rw | 1563 | bias settle (10.0 us) |
| 0xA | TIMEOUT | rw | 64 | time-out of every waiting state but wait for signal, in units of 256 cycles (105 us) |
| 0xB | SIGNAL_TIMEOUT | rw | 0xFFFF | wait-for-signal time-out, in units of 4096 cycles (1.72 s) |

States are 0 idle, 1 bias, 2 lit check, 3 ofs_hi search, 4 ofs_lo search, 5 loop track, 6 wait for signal, 7 run
and 8 fail. Failure causes 1 to 6 are time-outs in bias, lit check, the two searches, loop track and wait for
signal, 7 and 8 an ofs_hi or ofs_lo edge not found in codes 1 to 63, and 9 an inverted window. Only a force search
or a toggle of enable leaves the fail state.

### Training sequence

After reset the sequencer holds code 32 with the loop open for the bias settle time. It then closes the loop and
sets codes 0, 16, 32, 48 and 63 in turn, and after the settle time at each code it watches 32 words. The line is
called lit where words with mixed bits appear at two or more of these codes, or where signal detect asserts
during the search. One binary search finds the lowest code with ofs_hi low and a second the lowest code with
ofs_lo high, and the mean of the two, rounded down, is set. On a dark line a missing edge or an inverted window
ends in the fail state, and loop track must then see both flags low before its time-out.

A line that is lit at bring-up is searched all the same before data are accepted. A successful lit search writes
TRIM and a failed one keeps the register's code with the loop closed, and in both cases the search is marked
pending and data are accepted. The first release of signal detect in the run state starts the search again, and
its dark result is kept. While the signal is absent the word is held at zero and the trim is kept. The PRBS7
checker finds the rotation of the 64-bit word itself, locks, and counts errors in ERRORS.

### Latency of the logic

From the clk312 edge that captures a word of d to the clk156 edge that registers it in word[63:0] takes 6.4 ns
for the first word of a pair and 3.2 ns for the second (``logic`` bench, Icarus).

## Blocks

| block | function | figures (schematic, tt unless stated) |
|---|---|---|
| pad_esd | kit diodevdd_2kv and diodevss_2kv and bondpad | 45.7 fF at 1.5 V |
| term | rppd 50 ohm a side, tap held at 4/7 vcc by an rppd divider and 5.4 pF of cap_cmim | 50.1 ohm (45.8 to 54.6 over corners) |
| stage1 | stage 1 drawn as one cell: la_stage's pair, cascodes, loads and tail, the summing pair and the trim DAC | see below |
| la_stage | stages 2 to 4: npn13G2 pair of four Nx=1 a side, two Nx=1 cascodes a side, lv NMOS tail | 2.5 mA, 10.9 dB |
| ef_buf | emitter followers of four Nx=1 a side, hv NMOS sinks | 1.5 mA a side, 0.39 dB at 10 GHz |
| bias | iref share plus a delta-vbe core, mirrored to vbn and vbnh, cascode base vcas | unit 100 uA at tt, 80 to 108 uA over corners |
| stage1's trim DAC | 6-bit binary current steering into stage 1's cascode emitters (sump, sumn) | LSB 0.40 mV input-referred (``loop`` bench) |
| stage1's summing pair | hv NMOS fine-loop pair with rppd degeneration on the same nodes | fine range about +/-4 LSB |
| ofs_amp | loop amplifier with rhigh and cap_cmim integrator | lower cutoff 0.68 MHz, 0.42 to 1.14 MHz over corners (``ac`` bench) |
| win_cmp | two comparators at +/-W on the integrator output | edges at codes 30 and 35 (``loop`` bench) |
| sd_rect, sd_cmp | preamp AC-coupled from stage 2 and biased from the taps' mean, full-wave rectifier of four Nx=1 a side with a replica of eight, comparator with hysteresis set by an rppd resistor | assert 12, release 8 mVppd at tt, 10 to 16 and 6 to 10 over corners (``sd`` bench, CI run on 50b4f46) |
| clk_buf | termination, two CML stages, follower | 377 mV single-ended at the latches |
| cml_latch | HBT CML latch, swing 0.21 V, hold capacitor | building block of samplers, retime, div2, demuxes |
| samplers, retime | two master-slave flip-flops on opposite edges, one retime latch | clock pad to decision 16 ps (``demux`` bench) |
| div2 | CML divide-by-two, leaves the balanced state by itself | toggles on the 5 GHz falling edge |
| demux_a, demux_b | CML 1:2 at 2.5 GHz | setup 107 ps, hold 90 ps (``demux`` bench, CI run on 50b4f46) |
| c2c | two followers, hv PMOS pair, mirrors and inverters | 278 ps, data to clock matching 5.9 ps at tt and 24.9 ps at ss_cold (``tree`` bench, CI run on 50b4f46; the ss_cold figure is listed in signoff/pending) |
| tree8 | latch-based 1:8, single-phase divide-by-2 on the falling 2.5 GHz edge, two-flop ring at 1.25 GHz, flop that retimes the word clock | setup 199 ps, hold 191 ps, divider slack 142 ps (``tree`` bench, CI run on 50b4f46) |
| tree_rst | two-flop synchroniser of rst_n and one release flop a tree, all single-phase flops on the falling 2.5 GHz edge and cleared by rst_n; the trees leave reset after the third falling edge | release setup 223 ps, hold 178 ps (``tree`` bench, CI run on 50b4f46) |
| tree_load | input load of a tree for the three trees that the lane does not simulate | |

## Layout of stage 1

Stage 1, with its summing pair and trim DAC, is the one drawn block. layout/stage1.py draws it on the kit's
PCells (`make layout`, into build/layout/stage1.gds), and every bench simulates its extraction with wiring
capacitance and no wire resistance. The other blocks are simulated from their schematics with estimated wire
loads. The cell is 105.2 um by 134.0 um, with gnd as the only net on the substrate.

The gain pair is one row of ten npn13G2 in the order ABBA BAAB between shorted dummies, and the two cascodes a side
and the rppd loads sit above it, mirrored about the pair's axis, so that both loads have equal wiring. The outputs
leave on Metal4 at the north edge, toward the follower. The tail is one 25-finger device with a shorted dummy at
each end. The 64 trim units and the 8 summing-tail units form one array of 11 by 10 with a ring of shorted dummies.
The msb takes half of every row, and the lsb and the fixed unit sit at the centre. The switch pairs and their
drivers form a row above the array, with the emitter resistors above and beside it. Substrate ties ring the core
and run under every array row, and the drivers' PMOS share one NWell tied to vdd.

The sum nodes run apart on Metal4 and Metal5 over the switch row, because their capacitance costs stage 1
bandwidth. doc/stage1_layout.png is drawn from the built GDS by layout/plot.py (`make layout-plot`).

## Operating figures

The lane bench carries PRBS7 at 10 Gb/s from 25 mVppd through the channel, pads and every block on transistors,
with one transistor tree loaded by the logic's capture flops and three tree loads. It first characterises the
blocks at the corner, runs the logic's bring-up on the model for the trim code, takes the clock phase at the
model's eye centre, and starts the transistor run from the model's with-data integrator state. Each corner
simulates 280 bits after a 2 ns lead-in, and the comparison starts at 9 ns. The figures below were printed by the
clean-clone CI run of 2026-12-20 on commit 50b4f46 (`.ci/run`, SIGNOFF OPEN with only the listed rows open), on
the schematic; the model's eye is the real-number model characterised in the same run.

| corner | trim code | clock phase (ps) | bit errors (distinct bits) | tree word errors (bits) | eye height, model / transistors (mV) | sampling instant to eye edges (ps) | energy (pJ/bit) | latency (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 32 | 41.4 | 0 (127) | 0 (56) | 552 / 571 | 50.2 / 41.8 | 17.97 | 12.64 |
| ss_hot | 32 | 48.2 | 0 (127) | 0 (56) | 622 / 645 | 51.7 / 38.9 | 18.05 | 12.92 |
| ss_cold | 32 | 40.5 | 0 (127) | 0 (56) | 456 / 473 | 45.8 / 45.7 | 13.38 | 12.90 |
| ff_cold | 32 | 36.8 | 0 (127) | 0 (56) | 499 / 512 | 47.9 / 42.0 | 18.49 | 12.44 |

The latency runs from the source time of a word's first bit, which includes the channel's 82 ps, to the clk312
edge that samples the word, plus the logic's 6.4 ns from that edge to the 64-bit word. It is not stated while a
tree word is wrong.

## Real-number model

model/ holds one SystemVerilog module for each analog block under the top slice_model. benches/characterise.py
simulates the blocks at the corner on the schematic and writes every parameter into the run folder, where the
model reads it at time 0 (+params). The coarse view steps once a bit for the logic's training runs (300 us in about
5 s under Verilator), and the fine view steps every picosecond for waveforms and eyes. Its loop averages the
limited output, so its sensitivity falls from the small-signal gain to about 10 at 25 mVppd and 0.19 at
800 mVppd (tt). The parameters at each corner are written to characterise.figures in the run folder of the lane
bench. At tt the stage gains are 3.44 to 3.51 at 100 MHz with swings of 270 to 278 mV, the DAC step is 0.401 mV,
the data delay from pad to sampler input is 30.8 ps and the clock delay from the clock pad to the latch clock
15.2 ps (characterisation at tt while the model was written).
