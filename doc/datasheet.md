# demlarx receive slice datasheet

The slice receives 10 Gb/s NRZ from an optical module's TIA, limits it in a four-stage npn13G2 CML chain on
2.5 V and samples it at half rate with a 5 GHz clock. Two CML 1:2 demultiplexers give four 2.5 Gb/s streams,
which five CML-to-CMOS converters (four data, one clock) hand to four 1.2 V CMOS 1:8 trees. The trees divide
their own clocks and deliver d[31:0] at 312.5 Mb/s with clk312. Every figure here comes from the schematic
and names its bench; no block is drawn yet.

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
edge of clk312, where the logic registers it.

## Blocks

| block | function | figures (schematic, tt unless stated) |
|---|---|---|
| pad_esd | kit diodevdd_2kv and diodevss_2kv and bondpad | 45.7 fF at 1.5 V |
| term | rppd 50 ohm a side, tap held at 4/7 vcc by an rppd divider and 5.4 pF of cap_cmim | 50.1 ohm (45.8 to 54.6 over corners) |
| la_stage | npn13G2 pair of four Nx=1 a side, two Nx=1 cascodes a side, lv NMOS tail | 2.5 mA, 10.9 dB |
| ef_buf | emitter followers of four Nx=1 a side, hv NMOS sinks | 1.5 mA a side, 0.39 dB at 10 GHz |
| bias | iref share plus a delta-vbe core, mirrored to vbn and vbnh, cascode base vcas | unit 100 uA at tt, 80 to 108 uA over corners |
| trim_dac | 6-bit binary current steering into stage 1's cascode emitters | LSB 0.40 mV input-referred (``loop`` bench) |
| sum_pair | fine-loop pair on the same nodes | fine range about +/-4 LSB |
| ofs_amp | loop amplifier with rhigh and cap_cmim integrator | lower cutoff 0.68 MHz, 0.42 to 1.14 MHz over corners (``ac`` bench) |
| win_cmp | two comparators at +/-W on the integrator output | edges at codes 30 and 35 (``loop`` bench) |
| sd_rect, sd_cmp | AC-coupled full-wave rectifier with replica, comparator with switched hysteresis | assert 13, release 8 mVppd (``sd`` bench), 11 to 18 and 6 to 10 over corners |
| clk_buf | termination, two CML stages, follower | 377 mV single-ended at the latches |
| cml_latch | HBT CML latch, swing 0.21 V, hold capacitor | building block of samplers, retime, div2, demuxes |
| samplers, retime | two master-slave flip-flops on opposite edges, one retime latch | clock pad to decision 16 ps (``demux`` bench) |
| div2 | CML divide-by-two, leaves the balanced state by itself | toggles on the 5 GHz falling edge |
| demux_a, demux_b | CML 1:2 at 2.5 GHz | setup 107 ps, hold 90 ps (``demux`` bench) |
| c2c | two followers, hv PMOS pair, mirrors and inverters | 272 ps, data to clock mismatch 3 ps (``tree`` bench) |
| tree8 | latch-based 1:8 with its own /2 /4 /8 | setup 237 ps, hold 159 ps (``tree`` bench) |
| tree_rst | two-flop synchroniser of rst_n, one release flop a tree | |
| tree_load | input load of a tree for the three trees that the lane does not simulate | |

## Operating figures

The lane bench carries PRBS7 at 10 Gb/s from 25 mVppd through the channel, pads and every block on transistors,
with one transistor tree and three tree loads, starting from the settled operating point with trim code 32 and
the loop closed. Each corner simulates 280 bits after a 2 ns lead-in, and the comparison starts at 9 ns. The
figures below come from `signoff sim signoff/lane.toml lane` at each corner on the schematic.

| corner | bit errors (distinct bits) | tree word errors (bits) | eye height at sampler (mV) | sampling instant to eye edges (ps) | power, four trees (mW) | energy (pJ/bit) | analog latency (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0 (127) | 0 (56) | 577 | 37 / 54 | 173.6 | 17.4 | 6.04 |
| ss_hot | 0 (127) | 12 (32) | 661 | 33 / 58 | 174.3 | 17.4 | see note |
| ss_cold | 0 (127) | 11 (32) | 478 | 34 / 57 | 127.8 | 12.8 | see note |
| ff_cold | 0 (127) | 0 (56) | 517 | 41 / 50 | 177.8 | 17.8 | 5.90 |

The tree's divider runs with a 5.2 ns period instead of 3.2 ns at both slow corners, so its words are wrong
there and the latency figure, which follows the word alignment, has no meaning at those corners. The analog
latency runs from the source time of a word's first bit, which includes the channel's 82 ps, to the clk312 edge
that samples the word. The RTL's capture and gearbox cycles are not added yet.
