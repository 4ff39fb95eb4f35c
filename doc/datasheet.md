# demlarx receive slice

demlarx is a 10 Gb/s NRZ receive slice in IHP SG13G2 for the line side of an optical module's retimer. It takes the
TIA output at the pad and delivers a 64-bit word at 156.25 MHz. A four-stage npn13G2 CML chain on 2.5 V limits the
signal, with emitter followers between the stages. The 5 GHz clock samples it at half rate in two master-slave
samplers on opposite edges. A retime latch, a divide-by-two and two CML 1:2 demultiplexers give four 2.5 Gb/s
streams. Five CML-to-CMOS converters (four data, one clock) hand them to four 1.2 V CMOS latch-based 1:8 trees,
which divide their own clocks and deliver d[31:0] at 312.5 Mb/s with clk312. The logic (rx_ctrl) pairs two words
into the 64-bit word and trains the slice.

The offset cancellation is split in range. A 6-bit trim DAC on stage 1's cascode emitters removes the static offset
in steps of about 0.4 mV. A continuous loop (ofs_amp, with an rhigh and cap_cmim integrator) senses stage 4 through
the fourth follower and drives a summing pair on the same nodes, with a range of about four DAC steps either way.
Because that range is small, the loop gain can be small, and the integrator sets a lower cutoff below 2 MHz without
an external capacitor. A window comparator (win_cmp) reports when the integrator leaves its range, and rx_ctrl
finds the DAC code by searching both edges of that window on a dark line. A full-wave rectifier on stage 2 drives
signal detect.

Stage 1, with its summing pair and trim DAC, is drawn and simulated from its extraction (capacitance only). Every
other block is simulated from its schematic with estimated wire loads. A real-number SystemVerilog model of the
analog blocks, characterised from the transistors at each corner, carries the logic's training runs.

```
            channel      rx_afe (2.5 V, npn13G2 CML)                                      1.2 V CMOS
 TIA -RLGC- pad+esd -term- stage1 -ef- stage2 -ef- stage3 -ef- stage4 -+- sampler_r ---------- demux_a -+- c2c x4 - tree8 x4 - d[31:0]
  50 ohm    200 fF       ^ sum pair, trim DAC  |                |      +- sampler_f - retime - demux_b -+   own /2 /4 /8
                         |                     sd_rect, sd_cmp  ef4                         ^               ^
                         +-- ofs_amp (rhigh + cap_cmim integrator) --+         win_cmp       |               |
 5 GHz clock - clk_buf ------------------------ samplers, retime, div2 (2.5 GHz) ------------+--- c2c_ck ---+
```

## Operating conditions

| quantity | range |
|---|---|
| vcc | 2.5 V +/-5 % |
| vdd | 1.2 V +/-5 % |
| temperature | -20 to 95 C |
| input amplitude | 20 to 800 mVppd differential, delivered into a matched 100 ohm differential load (half the source's open-circuit swing), from a bench source of 50 ohm a side with 25 ps edges (20 to 80 %) |
| data rate | 10 Gb/s NRZ, 5 GHz half-rate clock |

The figures in this datasheet are given at four corners:

| corner | MOS | HBT, resistors, capacitors | vcc (V) | vdd (V) | temperature (C) |
|---|---|---|---|---|---|
| tt | tt | typical | 2.5 | 1.2 | 27 |
| ss_hot | ss | wcs | 2.375 | 1.14 | 95 |
| ss_cold | ss | wcs | 2.375 | 1.14 | -20 |
| ff_cold | ff | bcs | 2.625 | 1.26 | -20 |

## Ports

| port | direction | domain | function |
|---|---|---|---|
| inp, inn | in | vcc, pad | data from the TIA, AC-coupled off chip, terminated in 50 ohm a side to a tap at 4/7 vcc |
| ckp, ckn | in | vcc, pad | 5 GHz clock, terminated in 50 ohm a side to a decoupled tap near vcc - 0.7 V |
| iref | in | vcc | 100 uA reference current from the chip's bias generator, sunk by the slice |
| trim[5:0] | in | vdd, CMOS | DAC code, offset binary, trim[0] is the LSB, code 32 gives zero current difference |
| loop_en | in | vdd, CMOS | 0 holds the integrator at mid range, 1 closes the fine loop |
| ofs_hi, ofs_lo | out | vdd, CMOS, asynchronous | integrator above +W, integrator below -W |
| sd_raw | out | vdd, CMOS, asynchronous | signal detect before debounce, high while a signal is present |
| rst_n | in | vdd, CMOS | chip reset, stops and clears the tree dividers |
| d[31:0] | out | vdd, CMOS, 312.5 Mb/s | the four trees' words, in the bit order below |
| clk312 | out | vdd, CMOS | tree 0's word clock, 312.5 MHz, low while rst_n is low |
| vcc | supply | 2.5 V | CML data path, clock path, bias core, converters' input stages |
| vdd | supply | 1.2 V | trees, converters' output stages, comparators, DAC switch drivers |
| gnd | supply | 0 V | ground and substrate |

## Bit order

The 5 GHz clock samples even bits on its rising edge (sampler_r) and odd bits on its falling edge (sampler_f). The
retime latch moves sampler_f's output onto the rising edge, and div2's 2.5 GHz clock, whose edges fall in the
middle of those bits, splits each stream in a demultiplexer. For a serial bit 4k the four streams carry:

| stream | source | serial bit | converter and tree |
|---|---|---|---|
| 0 | demux_b, output b | 4k | c2c 0, tree 0 |
| 1 | demux_a, output b | 4k+1 | c2c 1, tree 1 |
| 2 | demux_b, output a | 4k+2 | c2c 2, tree 2 |
| 3 | demux_a, output a | 4k+3 | c2c 3, tree 3 |

div2's phase at power-up is arbitrary and shifts all four streams by two serial bits together. Tree n delivers its
stream on d[8n+7:8n], with d[8n] holding the earliest bit, so serial bit 4j + n of a word lies on d[8n + j]. The
trees sample on the falling edge of the 2.5 GHz CMOS clock, half a period after the data change, and load their
word register on the falling edge of clk312, so d[31:0] is stable around the rising edge of clk312. rst_n is
synchronised on the falling edges of the 2.5 GHz clock. In the release sweep the synchroniser's decision lay
between 122 and 134 ps ahead of the edge at ss_hot, 116 and 126 ps at ss_cold and 50 and 61 ps at ff_cold (record
of sweeps), so a rise of rst_n later than that is taken by the next edge. When rst_n rises clear of that point, the first word after its release holds the samples of the third to the tenth
falling edge after rst_n rises.

rx_ctrl pairs two words of d into word[63:0], with word[32h + 4j + n] = d_h[8n + j], where h = 0 is the earlier
word of the pair. word[0] holds the earliest serial bit. The deserializer does no bit slip. The PRBS7 checker
accepts any rotation of the word.

## Logic

rx_ctrl (rtl/) registers d[31:0] on the rising edge of clk312 and runs its control on clk156, which it divides from
clk312 in one flop. The first word of a pair is taken on the clk312 edge where clk156 rises and the second on the
edge where it falls, so the word register on clk156 has half a clk156 period of setup and hold. The data path has
no synchroniser and no FIFO. ofs_hi, ofs_lo and sd_raw each pass two flops on clk156. rst_n is applied at once and
released by two flops on clk312, because clk312 stops while rst_n is low. clk156 stays low in reset.

| port | direction | function |
|---|---|---|
| clk312 | in | tree 0's word clock |
| rst_n | in | asserted asynchronously, released by two flops on clk312 |
| d[31:0] | in | the trees' words, registered on the rising edge of clk312 |
| ofs_hi, ofs_lo, sd_raw | in | asynchronous, each through two flops on clk156 |
| trim[5:0] | out | DAC code, 32 after reset |
| loop_en | out | 0 in idle and bias settle, 1 from the end of bias settle |
| clk156 | out | clk312 divided by two |
| word[63:0], word_valid | out | registered on the rising edge of clk156, zero and not valid outside the run state |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register write on the rising edge of clk156 |
| reg_rdata[15:0] | out | registered, valid one clk156 cycle after reg_addr |

### Registers

Times are given for the reset value at 6.4 ns a clk156 cycle. Writes to read-only registers are ignored, and
addresses 0xC to 0xF read as zero.

| address | register | field | bits | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | enable | 0 | rw | 1 | 1 runs the sequencer, 0 returns it to idle at once |
| 0x0 | CONTROL | force_search | 1 | w, reads 0 | 0 | writing 1 restarts the lit check from any state but idle and clears the failure cause |
| 0x0 | CONTROL | override | 2 | rw | 0 | 1 skips the search and uses the TRIM code, and the search is never repeated |
| 0x0 | CONTROL | clear_errors | 3 | w, reads 0 | 0 | writing 1 clears ERRORS |
| 0x1 | STATUS | state | 3:0 | ro | 0 | sequencer state (table below) |
| 0x1 | STATUS | cause | 7:4 | ro | 0 | failure cause (table below), 0 while none |
| 0x1 | STATUS | trim_done | 8 | ro | 0 | the last search that found both edges ran on a dark line |
| 0x1 | STATUS | lit | 9 | ro | 0 | the present or last search was made on a lit line |
| 0x1 | STATUS | signal | 10 | ro | 0 | debounced signal detect |
| 0x1 | STATUS | pending | 11 | ro | 0 | a search is owed at the next dark period |
| 0x1 | STATUS | locked | 12 | ro | 0 | PRBS7 checker locked |
| 0x2 | TRIM | code | 5:0 | rw | 32 | DAC code outside the lit check and the searches, written by the sequencer when a search finds both edges |
| 0x3 | EDGES | edge_hi | 6:0 | ro | 64 | lowest code with ofs_hi low, 64 after reset and from the start of a search until found |
| 0x3 | EDGES | edge_lo | 14:8 | ro | 64 | lowest code with ofs_lo high, 64 after reset and from the start of a search until found |
| 0x4 | ERRORS | count | 15:0 | ro | 0 | PRBS7 bit errors while locked, saturating at 65535 |
| 0x5 | SD_ASSERT | count | 15:0 | rw | 512 | signal asserts after sd_raw is high for count + 1 consecutive clk156 cycles (3.28 us) |
| 0x6 | SD_RELEASE | count | 15:0 | rw | 32 | signal releases after sd_raw is low for count + 1 consecutive clk156 cycles (211 ns) |
| 0x7 | SETTLE | cycles | 15:0 | rw | 625 | settling after each code change in the lit check and a dark search, and in loop track (4.0 us) |
| 0x8 | SETTLE_LIT | cycles | 15:0 | rw | 1250 | settling after each code change in a lit search (8.0 us) |
| 0x9 | BIAS | cycles | 15:0 | rw | 1563 | bias settle with the loop open (10.0 us) |
| 0xA | TIMEOUT | units | 15:0 | rw | 64 | time-out of bias, lit check, both searches and loop track, in units of 256 cycles (105 us) |
| 0xB | SIGNAL_TIMEOUT | units | 15:0 | rw | 0xFFFF | time-out of wait for signal, in units of 4096 cycles (1.72 s) |

CONTROL resets to 0x0001 and EDGES to 0x4040. A search result written by the sequencer takes priority over a bus
write to TRIM in the same cycle. Settling times below 4 cycles act as 4. Each time-out counts from the entry to its
state, so the five codes of the lit check share one time-out, and a time-out of 0 fails the state at once.

### Training sequence

After reset the sequencer leaves idle (enable is 1), holds the TRIM code with the loop open for the bias settle
time, and then closes the loop. It sets codes 0, 16, 32, 48 and 63 in turn, and at each code it waits the settle
time and then watches 32 words of 64 bits. A word toggles when its bits are neither all zero nor all one. The line
is called lit when words toggle at two or more of the five codes, or when signal detect asserts during the lit
check or a search. One binary search then finds the lowest code with ofs_hi low and a second the lowest code with
ofs_lo high. The mean of the two edges, rounded down, is written to TRIM, and loop track must see both flags low
after the settle time before the sequencer waits for the signal. On a dark line, a window that an end of the code
range cuts is kept when two to six of its codes lie in range (WINDOW_MAX). Its missing edge counts as one code past
that end, so a part whose window starts at code 62 is trimmed to code 63, inside its window and within the loop's
fine range.

| code | state | loop_en | trim[5:0] | leaves when | time-out cause |
|---|---|---|---|---|---|
| 0 | idle | 0 | TRIM | enable is 1 | none |
| 1 | bias | 0 | TRIM | BIAS cycles have passed, to the lit check (to loop track with override) | 1 |
| 2 | lit check | 1 | 0, 16, 32, 48, 63 | the fifth code has been watched | 2 |
| 3 | ofs_hi search | 1 | search code | the ofs_hi edge is found | 3 |
| 4 | ofs_lo search | 1 | search code | the ofs_lo edge is found and the window checked | 4 |
| 5 | loop track | 1 | TRIM | SETTLE cycles have passed and both flags are low (flags not checked on a lit line or with override) | 5 |
| 6 | wait for signal | 1 | TRIM | signal asserts, to run | 6 |
| 7 | run | 1 | TRIM | signal releases, to wait (or to a repeated search) | none |
| 8 | fail | unchanged | TRIM | force search, or enable set to 0 | none |

A line that is lit at bring-up is searched all the same before data are accepted, with SETTLE_LIT after each code
change. A lit search that finds both edges writes TRIM. A lit search that fails keeps the TRIM code with the loop
closed and goes to loop track. In both cases pending is set, data are accepted, and the first release of signal
detect in the run state starts the search again. That repeated search is abandoned, with pending still set, if the
signal returns before it ends. Its dark result is kept.

### Failure causes

On a dark line a missing edge or an inconsistent window ends in the fail state. On a lit line the same results keep
the TRIM code and set pending instead.

| cause | meaning |
|---|---|
| 1 | time-out in bias |
| 2 | time-out in the lit check |
| 3 | time-out in the ofs_hi search |
| 4 | time-out in the ofs_lo search |
| 5 | time-out in loop track (the loop did not settle inside its window) |
| 6 | time-out in wait for signal |
| 7 | ofs_hi edge not found in codes 1 to 63, with fewer than two or more than six window codes above code 0 |
| 8 | ofs_lo edge not found in codes 1 to 63, with fewer than two or more than six window codes below code 64 |
| 9 | inverted or inconsistent window: both flags high at once, ofs_hi against its found edge, or the ofs_lo edge at or below the ofs_hi edge or outside the range that ofs_lo showed during the first search |

### Squelch

word[63:0] and word_valid are zero outside the run state. While the signal is absent the sequencer waits with the
TRIM code, so a completed trim is kept through squelch. The debounce uses separate assert and release counts
(SD_ASSERT and SD_RELEASE), and a single cycle that agrees with the present level restarts the count.

### PRBS7 checker

The checker runs on word[63:0] while word_valid is high, for x^7 + x^6 + 1 with word[0] the earliest bit. It seeds
from the last seven bits of each word until four words in a row follow their seed, then locks and predicts from its
own generator, and a wrong bit is counted once. Because the seed comes from the received bits, any rotation of the
word is accepted without a search. The lock is lost after four words in a row with more than 8 wrong bits, and
whenever word_valid falls. ERRORS keeps its count until clear_errors or reset.

### Latency of the logic

From the clk312 edge that registers a word of d to the clk156 edge that registers it in word[63:0] takes 6.4 ns for
the first word of a pair and 3.2 ns for the second. The logic bench prints the larger (`rtl_latency_ns`, 6.4 ns in
the CI run on ea799dd).

## Blocks

Sizes are the schematic's. The figures are from the clean-clone CI run of 2026-12-21 on commit ea799dd at tt, with
the bench named, and the operating-figure tables give them at each corner.

| block | contents | figures at tt |
|---|---|---|
| pad_esd | kit diodevdd_2kv and diodevss_2kv, bondpad, 200 fF a side together with the channel's pad plate | |
| term | rppd 50 ohm a side (w 10 um), tap at 4/7 vcc from seven rppd units (125 uA), 5.4 pF of cap_cmim | |
| stage1 | la_stage's pair, cascodes, loads and tail with the summing pair and trim DAC, drawn as one cell | 10.74 dB, 45.4 GHz with its real load (`ac`, extracted) |
| la_stage | stages 2 to 4: npn13G2 pair of four Nx=1 a side, two Nx=1 cascodes a side, rppd loads, 25-unit lv NMOS tail (2.5 mA) | 10.88 to 10.92 dB, 39.5 GHz least (stage 4, `ac`) |
| ef_buf | followers of four Nx=1 a side, 15-unit hv NMOS sinks (1.5 mA a side) | gain 0.997, delay 2.9 to 3.7 ps (characterisation) |
| bias | iref share plus a delta-vbe core (86 uA at 27 C), mirrored to vbn and vbnh, cascode base vcas | |
| trim DAC | 6-bit binary lv NMOS units (about 7.3 uA each) switched by npn13G2 pairs into sump and sumn, fixed unit on sump for zero at code 32 | LSB 0.401 mV, -12.82 to +12.42 mV (`loop`) |
| summing pair | hv NMOS pair with 3.6 kohm rppd degeneration on an 8-unit tail, on the cascode emitters | +4.35 / -4.01 LSB (`loop`) |
| ofs_amp | loop amplifier (280 um2 a side, 2.7 uA tail), rhigh and cap_cmim integrator, hold switch for loop_en low | lower cutoff 0.69 MHz (`ac`), 4.14 pF and 17.8 Mohm (characterisation) |
| win_cmp | replica of the summing pair with two comparators at half its range | edges at codes 30 and 35, 4.24 LSB wide (`loop`) |
| sd_rect | preamp AC-coupled from stage 2 and biased from the taps' mean, full-wave rectifier of four Nx=1 a side, replica of eight, 3 ns filters | filter 3.2 ns (characterisation) |
| sd_cmp | input pair of eight Nx=1 a side, hysteresis current set by an rppd resistor | asserts at 12, releases at 6 mVppd (`sd`) |
| clk_buf | 50 ohm termination, two CML stages (2 mA, 3 mA), followers of 3 mA a side | 369 mV single-ended at the latches (`demux`) |
| cml_latch | HBT CML latch with a hold capacitor (24 fF at 2 mA), design swing 0.21 V, used in the samplers, retime, div2 and demuxes | |
| samplers, retime | two master-slave flip-flops on opposite edges, one retime latch | clock pad to sampler_r's decision 16.7 ps (`lane`), aperture 23.0 ps (characterisation) |
| div2 | CML divide-by-two toggling on the falling 5 GHz edge, start offset of about 3 mV | both phases reached, 200.0 ps apart (`demux`) |
| demux_a, demux_b | CML 1:2 at 2.5 GHz | setup 107.3 ps, hold 90.2 ps least (`demux`) |
| c2c | two follower and diode level shifts without self-heating, hv PMOS pair into rhigh loads (3 by 10.4 um), push-pull mirrors, three-stage output buffer | see Converters and trees |
| c2c_ck | the same stages as c2c, with no restorer and no loop, as a cell of its own for the clock's load | see Converters and trees |
| tree8 | latch-based 1:8, single-phase divide-by-2 on the falling 2.5 GHz edge, two-flop ring at 1.25 GHz, flop that retimes the word clock | setup 201.2 ps, hold 185.6 ps, divider slack 145.9 ps (`tree`) |
| tree_rst | two-flop single-phase synchroniser of rst_n and one release flop a tree on the falling 2.5 GHz edge, all cleared by rst_n | release setup 222.6 ps, hold 178.7 ps (`tree`) |
| tree_load | input load of a tree, for the three trees that the lane does not simulate | |

## Layout of stage 1

Stage 1, with its summing pair and trim DAC, is the one drawn block. layout/stage1.py draws it on the kit's PCells
(`make layout`, into build/layout/stage1.gds), and the benches simulate its extraction with wiring capacitance and
no wire resistance. The cell is 105.2 um by 134.0 um, with gnd as the only net on the substrate.

The gain pair is one row of eight npn13G2 in the order ABBA BAAB with a shorted dummy at each end. The two cascodes
a side and the rppd loads sit above it, mirrored about the pair's axis, so that both loads have equal wiring. The
outputs leave on Metal4 at the north edge, toward the follower. The tail is one device of 25 fingers of 10 um with
a shorted two-finger dummy at each end. The 64 trim units (63 binary and the fixed unit) and the 8 summing-tail
units form one array of 11 rows by 10 columns, whose outer ring is shorted dummies. The msb takes half of each trim
row, and the lsb and the fixed unit sit at the centre. The switch pairs and their drivers form a row between the
core and the array. The emitter resistors sit under the trim lines, and the long ones beside the array. Substrate
ties ring the core and run under each array row, and the drivers' PMOS share one NWell tied to vdd. The sum nodes
run apart on Metal4 and Metal5 over the switch row, because their capacitance costs stage 1 bandwidth.

The stage1 configuration (`signoff run signoff/stage1.toml`) ended SIGNOFF PASS in the CI run on ea799dd:

| check | result |
|---|---|
| DRC | no violation (density rules not run on this cell, antenna rules not run) |
| LVS | 71 devices and 17 ports match |
| extraction | 649.3 fF of wiring capacitance, no resistors |
| area | 14092 um2 |
| planted fault (stage1_dac_collectors_crossed) | caught by LVS |

| figure (stage1 bench, extracted) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| -3 dB bandwidth, driving its follower and stage 2 (GHz) | 45.40 | 36.26 | 38.51 | 57.10 | at least 18.5 |
| gain (dB) | 10.74 | 10.05 | 10.37 | 11.50 | |

## Operating figures

Every figure below was printed by the clean-clone CI run of 2026-12-21 on commit ea799dd (`.ci/run`), unless it
names another run. In that run stage 1 was simulated from its extraction in each bench that contains it, and the
other blocks from their schematics. signoff's table and values file label these rows as schematic, while the cells
in each bench's run folder hold stage 1's extracted netlist. The demux and tree benches contain no stage 1 and are
schematic only. Rows marked open are not met and stand on the list of open items (signoff/pending).

### Lane

The lane bench carries PRBS7 at 10 Gb/s from 25 mVppd through the channel, the pads and all blocks up to the four
converter outputs on transistors, with one transistor tree loaded by the logic's capture flops and three tree
loads. It characterises the blocks at the corner, runs the logic's bring-up on the model for the trim code, takes
the clock phase at the model's eye centre, and starts the transistor run from the model's with-data integrator
state, set by `.ic` on ctlp and the integrator capacitor's inner node with no element on an internal node. Each
corner simulates 280 bits after a 2 ns lead-in, and the comparison starts at 9 ns. 127 distinct bits prove no low
error rate. The eye margins are the worse of the two samplers (sampler_r on the rising clock edge, sampler_f on
the falling one). The figures in this table are from the clean-clone run of `.ci/run` on commit 111e29d
(2026-12-22). The integrator starts from the model's state, which carries the chain's duty distortion
characterised with balanced data (section on the real-number model).

| figure (lane, extracted stage 1 and schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| trim code from the logic on the model | 32 | 32 | 32 | 32 | |
| clock phase (ps) | 42.0 | 48.7 | 42.4 | 37.5 | |
| integrator start, read at the transient's first point (mV) | -65.5 | -57.0 | -61.8 | -88.5 | |
| transistors' with-data integrator equilibrium (mV) | -68.5 | -59.6 | -63.2 | -88.7 | |
| model's state against that equilibrium (%) | 4.39 | 4.43 | 2.31 | 0.22 | at most 10 |
| starts used by the operating point and the transient | 1 | 1 | 1 | 1 | at most 1 |
| bit errors at the 2.5 Gb/s outputs (distinct bits) | 0 (127) | 0 (127) | 0 (127) | 0 (127) | 0 (at least 127) |
| tree word errors (bits compared) | 0 (56) | 0 (56) | 0 (56) | 0 (56) | 0 (at least 32) |
| eye height at the sampler input (mV) | 571 | 644 | 472 | 512 | |
| sampling instant to the earlier eye edge, sampler_r / sampler_f (ps) | 50.2 / 49.8 | 52.7 / 52.3 | 47.5 / 46.9 | 49.0 / 48.4 | at least 15 |
| sampling instant to the later eye edge, sampler_r / sampler_f (ps) | 42.6 / 43.0 | 39.8 / 40.4 | 45.3 / 46.0 | 42.4 / 43.3 | at least 15 |
| rst_n rise to the nearest falling 2.5 GHz edge (ps) | 184 | 149 | 148 | 154 | at least 100 (measurement guard) |

### Chain at 800 mVppd

| figure (chain, extracted stage 1 and schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| bit errors (distinct bits) | 0 (127) | 0 (127) | 0 (127) | 0 (127) | 0 (at least 127) |
| sampling instant to the earlier / later eye edge (ps) | 33.6 / 58.4 | 28.8 / 63.2 | 30.9 / 61.5 | 37.7 / 54.4 | |
| clock swing at the latches, single-ended (mV) | 366 | 419 | 318 | 333 | |

### Offset and trim

The offset bench runs rx_afe with its loop on 10 mismatch samples a corner (ihp-sg13g2 0.3.0). Each sample is
trimmed by the RTL search against its own code table, and the residual is measured with 25 mVppd of PRBS7 as the
difference between the with-data point and the no-data null of the held chain.

| figure (offset, extracted stage 1 and schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| samples with a value | 10 | 10 | 10 | 10 | 10 |
| largest residual offset (mV, sample) | 0.45 (3) | 0.49 (3) | 0.54 (3) | 0.31 (3) | at most 1.5 |
| largest loop-amplifier offset with ef4's (mV, sample) | 1.27 (10) | 1.10 (10) | 1.14 (2) | 1.46 (10) | at most 2 |
| codes found | 19 to 35 | 19 to 35 | 20 to 35 | 19 to 35 | |

Sample 8 at ss_hot retries its trim sweep from code 63 after the upward sweep stops at code 28, and takes about
twice as long as the others (design note on the offset bench's time-out), 14 minutes of its 20 in the CI run on
ea799dd, where it gave code 30.

The loop bench sweeps the trim codes, and then the integrator around the code found, without mismatch.

| figure (loop, extracted stage 1 and schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| DAC LSB, input-referred (mV) | 0.401 | 0.519 | 0.386 | 0.312 | |
| DAC range (mV) | -12.82 / +12.42 | -16.60 / +16.09 | -12.35 / +11.95 | -9.99 / +9.67 | |
| smaller side of the DAC range (mV) | 12.42 | 16.09 | 11.95 | 9.67 | at least 10.95 / 14.1 / 9.74 / 8.63 |
| least DAC step (LSB) | 0.991 | 0.984 | 0.998 | 0.994 | at least 0.5 |
| summing pair's correction at full steering (LSB) | +4.35 / -4.01 | +4.03 / -3.65 | +4.50 / -4.03 | +4.47 / -4.14 | at least +3.5 / at most -3.5 |
| ofs_hi fall to ofs_lo rise (LSB) | 4.24 | 4.47 | 4.43 | 4.09 | 3 to 5.5 |
| window edges (codes) and found code | 30, 35, 32 | 30, 35, 32 | 30, 35, 32 | 31, 35, 33 | |

The DAC range limits are 3.6 sigma of the chain offset over 300 mismatch samples at each corner, from `make
offset-samples` (record of sweeps, chain offset before trim). The loop's sensitivity with data, which sets how far
a lit search may land from the dark one, was 9.40 mV per mV at 25 mVppd and 0.246 at 800 mVppd at tt (`make
loop-sensitivity` on commit d45d25d with stage 1 extracted, record of sweeps).

### Signal detect

The sd bench runs rx_afe with sd_rect and sd_cmp, PRBS7 through the channel, at code 32 and in 2 mVppd steps. The
offset bench checks each of 10 mismatch samples a corner at the code that its own trim finds. A sample passes when
signal detect asserts within 20 ns at 20 mVppd, stays asserted until the step, and releases within 20 ns of the
step from 20 to 5 mVppd. The figures are from the clean-clone run on commit 111e29d.

| figure (sd and offset, extracted stage 1 and schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| asserts, rising (mVppd) | 12 | 14 | 14 | 10 | at most 20 |
| releases, falling (mVppd) | 6 | 8 | 8 | 6 | at least 5 |
| hysteresis (dB) | 6.02 | 4.86 | 4.86 | 4.44 | at least 2 |
| samples asserted at 20 and released at 5 mVppd | 10 of 10 | 10 of 10 | 10 of 10 | 10 of 10 | every sample |

Before the offset bench took over the limit check, ss_hot samples 4, 9 and 10 gave no value, because their limit
transient stopped with a time step too small from each start. A transient that stops this way now runs once more
at a 5 ps step (design note on the limit transient's NaN stop).

### Gain and bandwidth

The ac bench runs the chain from the pad with the loop closed, stage 4 loaded by the samplers of cml_deser.

| figure (ac, extracted stage 1 and schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| gain, pad to chain output (dB) | 43.34 | 40.46 | 41.59 | 46.59 | at least 38 |
| -3 dB bandwidth (GHz) | 17.02 | 13.91 | 14.57 | 20.73 | at least 6 |
| lower cutoff (MHz) | 0.689 | 0.415 | 0.494 | 1.137 | at most 2 |
| stage gains 1 / 2 / 3 / 4 (dB) | 10.74 / 10.88 / 10.92 / 10.89 | 10.05 / 10.18 / 10.22 / 10.15 | 10.37 / 10.42 / 10.46 / 10.43 | 11.50 / 11.70 / 11.73 / 11.72 | |
| stage 1 bandwidth (GHz) | 45.40 | 36.26 | 38.51 | 57.10 | at least 18.5 |
| stage 2 bandwidth (GHz) | 43.94 | 35.31 | 38.34 | 54.44 | at least 18.5 |
| stage 3 bandwidth (GHz) | 57.11 | 45.40 | 49.63 | 71.66 | at least 18.5 |
| stage 4 bandwidth (GHz) | 39.54 | 32.41 | 34.96 | 47.90 | at least 18.5 |

### Operating-point headroom

The op bench takes all HBTs and NMOS current sources at zero and full input. The rectifier and comparator are
AC-coupled, so their HBTs are taken in the chain bench's 800 mVppd transient. The op figures are from the
clean-clone run on commit 111e29d. At ff_cold the zero-input point was not found there (design note on the op
bench's zero-input point at ff_cold); the run on commit 672c5eb had found 1.455 V, 0.675 V, 0.191 V and 0.409 V.

| figure (op and chain, extracted stage 1 and schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| highest HBT Vce (V) | 1.240 | 1.155 | 1.379 | no value (open) | at most 1.6 |
| lowest Vce of a conducting HBT (V) | 0.629 | 0.556 | 0.659 | no value (open) | at least 0.4 |
| highest HBT Vbc (V) | 0.209 | 0.255 | 0.236 | no value (open) | at most 0.3 |
| least Vds of an NMOS current source (V) | 0.383 | 0.372 | 0.277 | no value (open) | at least 0.25 |
| sd_rect and sd_cmp at 800 mVppd, highest Vce (V) | 1.409 | 1.330 | 1.548 | 1.492 | at most 1.6 |
| sd_rect and sd_cmp at 800 mVppd, lowest conducting Vce (V) | 0.639 | 0.633 | 0.758 | 0.785 | at least 0.4 |
| sd_rect and sd_cmp at 800 mVppd, highest Vbc (V) | 0.110 | 0.200 | 0.040 | 0.009 | at most 0.3 |

### Demultiplexers and clock

The demux bench drives cml_deser from PWL sources through 50 ohm and runs twice, the second time with the clock 200
ps later, so that both div2 phases are taken. The table gives the worse run.

| figure (demux, schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| demux_a setup / hold margin (ps) | 107.6 / 90.2 | 110.4 / 87.5 | 109.4 / 88.0 | 105.1 / 92.4 | at least 30 |
| demux_b setup / hold margin (ps) | 107.3 / 90.3 | 110.1 / 87.7 | 109.1 / 88.2 | 104.8 / 92.4 | at least 30 |
| bits on the wrong output | 0 | 0 | 0 | 0 | 0 |
| div2 phase of the second run against the first (ps) | 200.0 | 200.0 | 200.0 | 200.0 | 150 to 250 |
| clock swing at the latches, single-ended (mV) | 368.6 | 418.1 | 319.9 | 337.2 | at least 300 |
| clock pad to the sampler clock pairs (ps) | 16.4 | 20.4 | 19.0 | 13.3 | |
| vcc current of cml_deser (mA) | 37.0 | 39.6 | 28.4 | 36.0 | |

### Converters and trees

The converters c2c and c2c_ck share one input stage: two npn13G2 follower and diode level shifts with self-heating
switched off (193 to 309 uW each, a shared rise of 2.1 to 3.5 K), an hv PMOS pair into rhigh loads, push-pull
mirrors and a three-stage buffer. c2c_ck has no duty restorer and no loop, so a stopped clock leaves ck25 at a
rail. The tree bench drives the five converters and one tree8 with tree_rst from PWL sources through 50 ohm into
CML latches held transparent, with the logic's capture flops and clock root as load. Tree timing figures are the
least over the run. The figures are from the clean-clone run on commit 672c5eb.

| figure (tree, schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| data converter delay (ps) | 259.8 | 306.1 | 323.8 | 248.2 | |
| clock converter delay, rising / falling (ps) | 267.9 / 265.8 | 302.7 / 319.9 | 318.1 / 328.5 | 259.0 / 245.1 | |
| data against clock converter, worst edge (ps) | 8.3 | 8.2 | 2.5 | 6.9 | at most 20 |
| first tree flop setup / hold (ps) | 206.1 / 185.1 | 210.9 / 163.9 | 203.2 / 177.5 | 192.7 / 195.1 | at least 100 |
| divider slack (ps) | 141.8 | 137.7 | 131.1 | 145.7 | at least 100 |
| retiming flop setup / hold (ps) | 194.8 / 175.4 | 170.6 / 189.2 | 177.8 / 181.8 | 207.4 / 172.2 | at least 100 |
| word register setup / hold to the shift updates (ps) | 199.2 / 156.1 | 186.8 / 148.7 | 195.4 / 141.3 | 208.5 / 160.1 | at least 100 |
| release setup / hold (ps) | 222.5 / 178.5 | 156.3 / 239.4 | 160.2 / 235.9 | 269.6 / 131.4 | at least 100 |
| tree 0's words wrong (words checked) | 0 (5) | 0 (5) | 0 (5) | 0 (5) | 0 (at least 4) |

The bench also runs at the X1 crossing (ss_cold with vdd at 2.625 V and vddl at 1.26 V, row tree_c2c_match_x1):
the converters differ there by 1.8 ps against 20, with the data converter at 287.6 ps, and every other tree row
is met, the least being the divider slack of 137.8 ps.

### Converters over mismatch

The converter bench drives the four data converters and c2c_ck from the CML latches that drive them in the slice
(the demultiplexers' output latch, units 8, and div2's, units 16), each fed through 50 ohm with PRBS7 at 2.5 Gb/s
from the project's generator and the 2.5 GHz clock, and loads them with four tree_load copies of the trees' inputs,
tree_rst and the routes of cmos_deser. Each stream carries a whole PRBS7 period in the measured window, and the
clock is held low for 2.2 ns once. Each corner runs 10 mismatch samples. ck25's window at each corner is the range
of high phase over which the tree bench passed every row and word, found by moving ck25's duty in the tree bench
(design notes on the trees' high-phase window). The figures are the least and greatest over the samples, from
the clean-clone run on commit 111e29d (schematic). Rows marked open are listed.

| figure (converter, schematic, 10 samples) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| data against clock converter, worst edge (ps) | 10.8 to 25.5 | 11.7 to 26.8 | 6.7 to 31.3 | 12.7 to 31.7 | at most 20 (open) |
| ck25 high phase, least to greatest (ps) | 180.8 to 210.2 | 189.2 to 239.2 | 183.0 to 239.9 | 166.8 to 199.3 | |
| trees' window for ck25's high phase (ps) | 174 to 266 | 195 to 224 (open) | 191 to 231 (open) | 154 to 285 | |
| data converters' fall minus rise delay (ps) | -24.4 to 25.0 | -38.9 to 14.8 | -35.7 to 24.6 | -19.2 to 35.4 | |
| ck25 edges while the 2.5 GHz clock is held | 0 | 0 | 0 | 0 | 0 |

### Clock stop and restart

The clock bench runs the real clock path (the 5 GHz clock through 50 ohm into clk_buf, div2, samplers and
demultiplexers, the five converters, tree_rst, tree 0 and three tree loads, with the capture flops as load), with
PRBS7 at 10 Gb/s into the samplers. The supplies rise from zero with the clock static, the clock starts at
155 ns, runs 85 periods, is held low for 100 periods (20 ns) and runs again. The bias core takes 62 to 126 ns over
the corners to settle after the supplies, so edges are counted from 150 ns. After the restart the streams must
keep their order and their PRBS7 position moved by exactly the lost bits, and tree 0's word boundary must move by
the lost ck25 periods. The figures are from the clean-clone run on commit 111e29d (schematic).

| figure (clock, schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| ck25 / ck312 edges before the clock arrives | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| ck25 / ck312 edges while the clock is still | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| tree 0's words wrong after the start (words) | 0 (3) | 0 (3) | 0 (3) | 0 (3) | 0 (at least 3) |
| stream bits wrong after the restart (bits) | 0 (148) | 0 (148) | 0 (148) | 0 (148) | 0 (at least 100) |
| tree 0's words wrong after the restart (words) | 0 (3) | 0 (3) | 0 (3) | 0 (3) | 0 (at least 3) |

In the run on commit 672c5eb the bench had stopped at ss_hot with a time step too small at demux_b's clock-pair
HBT on the restart's first edge, which self-heating off in the CML latches mended (design note on the clock bench's
time step). The same bench on the clock converter with the old three-inversion restorer
counted 8, 4 and 11 ck25 edges before the clock at tt, ss_cold and ff_cold, and 28, 15 and 41 while it was still.

### Model agreement

The lane bench compares the real-number model, characterised in the same run, with its transistor run.

| figure (lane, model against extracted stage 1 and schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| eye height at the sampler input, model / transistors (mV) | 552 / 571 | 622 / 643 | 456 / 472 | 499 / 512 | |
| eye height error (%) | 3.4 | 3.3 | 3.3 | 2.6 | at most 20 |
| eye height at stage 2's output, model / transistors (mV) | 179 / 187 | 160 / 168 | 167 / 172 | 201 / 211 | |
| stage-2 eye error (%) | 4.3 | 4.6 | 2.9 | 4.7 | at most 20 |
| model's sampling instant against the transistor eye centre (ps) | 2.81 | 2.74 | 3.43 | 2.86 | at most 10 |
| data delay, pad to sampler input, model / transistors (ps) | 28.6 / 31.8 | 36.9 / 39.9 | 33.6 / 37.5 | 21.9 / 25.3 | within 5 |
| clock delay, pad to latch clock, model / transistors (ps) | 15.38 / 15.43 | 19.47 / 19.46 | 17.99 / 17.96 | 12.27 / 12.29 | within 5 |

### Logic

The logic bench characterises its own model at tt in its run and closes the trim search, signal detect, squelch and
checker around it in Verilator. The reset test runs the RTL in Icarus with clk312 stopped in reset. These rows have
no process corner. The figures of this section are from the clean-clone CI run on commit ea799dd, after the
dark search was changed to keep a window that an end of the code range cuts.

| case (logic, model at tt and RTL) | result |
|---|---|
| dark_nominal | pass: code 32 from edges 30 and 35 |
| offset_beyond_range | pass: +40 mV fails with lo_edge, -40 mV with hi_edge |
| lit_25mvppd (10 mV of chain offset) | pass: data at 131.2 us with code 6, code 7 after the dark period, as on a dark line |
| lit_800mvppd (-12.6 mV of chain offset, +2 mV of loop-amplifier offset) | pass: data at 83.1 us, code 63 after the dark period, as on a dark line (its window runs past code 63) |
| lit_800mvppd_in_range (-9.0 mV) | pass: data at 131.2 us with code 32, code 55 after the dark period, as on a dark line |
| dark_noise_high_offset (+11.6 mV, 0.5 mV rms) | pass: not called lit, code 3 from edges 1 and 6 |
| squelch_return | pass: code 32 kept through squelch, locked after the return with no error |
| checker_rotations | pass: locked with no error at all 64 word positions, one wrong bit counted once |
| timeouts | pass: signal_timeout and lit_timeout |

| figure (logic) | result | limit |
|---|---|---|
| failing cases | 0 of 9 | 0, at least 6 cases |
| unknown output bits after reset (bits checked) | 0 (89) | 0 (at least 64) |
| logic latency (ns) | 6.4 | |

### Energy

Energy counts both supplies with the clock buffers, and each tree once: the measured tree on its own supply and
three copies of its power. The three tree loads, which copy the measured tree's input gates, sit on a supply of
their own (vddq) that the figure leaves out. The specification states it at tt. The figures are from the
clean-clone run on commit 111e29d.

| figure (lane, extracted stage 1 and schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| energy (pJ/bit) | 17.97 | 18.06 | 13.38 | 18.45 | at most 25 at tt |
| power, both supplies and four trees (mW) | 179.7 | 180.6 | 133.8 | 184.5 | |
| power of the measured tree (mW) | 2.31 | 1.98 | 2.00 | 2.63 | |

### Latency

The latency runs from the source time of a word's first bit, which includes the channel's 81.8 ps, to the clk312
edge that samples the word, plus the logic's 6.4 ns. It is not given while a tree word is wrong.

| figure (lane, extracted stage 1 and schematic, plus RTL cycles) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| pad to the clk312 edge (ns) | 6.23 | 6.51 | 6.49 | 6.06 | |
| pad to the 64-bit word (ns) | 12.63 | 12.91 | 12.89 | 12.46 | at most 28 |

### Channel

The channel is the project's own RLGC ladder of a package trace with skin and dielectric branches, and does not
change with the corner. No compliance with a standard is claimed.

| figure (channel) | result | limit |
|---|---|---|
| loss of one side at 5 GHz between 50 ohm ports (dB) | 3.000 | 2.95 to 3.05 |
| peak difference of the pulse against the inverse FFT of S21 (%) | 0.032 | at most 1 |
| delay (ps) | 81.8 | |
| return loss at 20 GHz (dB) | 12.4 | |

### Flow of the logic

rx_ctrl goes through the stock OpenROAD flow for IHP SG13G2 (flow/, described in the flow document in doc). The
routed block is timed again with each corner's Liberty alone, with the flow's extracted parasitics and a 5 % derate
early and late. The synthesised netlist runs the logic's reset test in Icarus. Figures from the clean-clone CI run on
commit ea799dd (`flow` bench).

| figure (flow, routed block) | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | limit |
|---|---|---|---|
| setup slack (ns) | 0.145 | 0.741 | at least 0 |
| hold slack (ns) | 0.287 | 0.122 | at least 0 |
| route violations | 0 | | 0 |
| derate (%) | 5 | | at least 5 |
| unknown output bits of the netlist after reset (bits checked) | 0 (89) | | 0 (at least 89) |

### Noise budget

model/budget.py estimates the amplitude for a bit error rate of 1e-12 at the sampler input, and the `model` bench
prints it at each corner. The output noise comes from a noise analysis of rx_afe (benches/noise.sp) with the offset
loop closed at the trim code that the logic found, the samplers and the signal-detect tap as its load, and the
source's two 50 ohm resistors included. It is integrated from 100 kHz to 100 GHz through the sampler's tracking
pole (aperture / 2.2). The eye height at the sampler input and its steepest slope at the sampling instant are taken
per mVppd from the real-number model at 1 mVppd, where no stage limits. The estimate is

BER(A) = Q((A e / 2 - |offset|) / sqrt(sigma_n^2 + (A s sigma_j)^2))

and the sensitivity is the amplitude A at which the argument is 7.034. Input-referred figures are divided by the
gain at 100 MHz. The clock jitter of 0.3 ps rms for the 5 GHz source and clk_buf together is an assumption, not a
simulated figure. Offset from mismatch is left out, because the residual offset has its own row. The estimate is
limited by noise, and the jitter term changes the total by less than 0.01 %. No transistor run simulates enough bits
to confirm it. Figures from the model, with the noise analysis on extracted stage 1 and the schematic, in the
clean-clone CI run on commit ea799dd.

| figure (model bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain at 100 MHz (dB) | 43.3 | 40.8 | 41.9 | 46.1 |
| input-referred noise (uV rms) | 228 | 246 | 209 | 213 |
| noise at the sampler input (mV rms) | 33.3 | 26.9 | 25.9 | 43.2 |
| linear eye / amplitude | 0.615 | 0.614 | 0.612 | 0.610 |
| clock jitter, assumed (ps rms) | 0.3 | 0.3 | 0.3 | 0.3 |
| amplitude for an estimated 1e-12 (mVppd), stretch row at most 10 | 5.22 | 5.65 | 4.80 | 4.92 |

## Real-number model

model/ holds one SystemVerilog module for each analog block under the top slice_model. benches/characterise.py
simulates the blocks at the corner and writes the parameters into the run folder, where the model reads it at the
start of the run. A coarse view steps once a bit for the logic's training runs, and a fine view steps once a
picosecond for waveforms and eyes. The loop averages the limited output, as the circuit does. The tanh stages
carry no duty distortion, so the loop adds an area at each zero crossing of ef4, taken from the transistors' ef4
average with balanced data (PRBS7 followed by its complement) at the dark integrator. Besides the figures
below, the model takes the channel's pulse response, the DAC's 64 input-referred levels, the summing pair's and the
loop amplifier's transfer curves and the rectifier's curve as tables.

The parameters below were characterised by the model bench in the CI run on ea799dd, from extracted stage 1 and the
schematic of the rest. Time constants are those of a two-pole fit to each stage's ac response with its real load.

| parameter (model bench, characterisation) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| stage gain at 100 MHz, stages 1 / 2 / 3 / 4 | 3.44 / 3.49 / 3.51 / 3.50 | 3.18 / 3.23 / 3.24 / 3.21 | 3.29 / 3.31 / 3.33 / 3.32 | 3.75 / 3.84 / 3.85 / 3.85 |
| stage dc gain, stages 1 / 2 / 3 / 4 | 3.70 / 3.73 / 3.74 / 3.74 | 3.36 / 3.39 / 3.40 / 3.40 | 3.50 / 3.51 / 3.53 / 3.53 | 4.13 / 4.18 / 4.19 / 4.19 |
| limited swing, stages 1 / 2 / 3 / 4 (mV) | 270 / 276 / 278 / 278 | 310 / 318 / 320 / 320 | 228 / 228 / 230 / 230 | 241 / 249 / 250 / 250 |
| stage 1 time constants (ps) | 3.09 / 3.02 | 3.91 / 3.91 | 3.62 / 3.62 | 2.39 / 2.39 |
| stage 2 time constants (ps) | 2.79 / 2.72 | 3.52 / 3.52 | 3.26 / 3.18 | 2.15 / 2.15 |
| stage 3 time constants (ps) | 2.21 / 2.15 | 2.86 / 2.86 | 2.58 / 2.58 | 1.70 / 1.66 |
| stage 4 time constants (ps) | 2.94 / 2.94 | 3.71 / 3.62 | 3.35 / 3.35 | 2.39 / 2.33 |
| follower gain, 1 / 2 / 3 / 4 | 0.997 / 0.997 / 0.997 / 0.998 | 0.995 / 0.995 / 0.995 / 0.997 | 0.997 / 0.997 / 0.997 / 0.998 | 0.998 / 0.998 / 0.998 / 0.998 |
| follower delay, 1 / 2 / 3 / 4 (ps) | 3.67 / 3.67 / 3.67 / 2.88 | 4.43 / 4.42 / 4.42 / 3.41 | 4.20 / 4.19 / 4.19 / 3.28 | 2.99 / 2.99 / 2.99 / 2.39 |
| data delay, pad to stage 2 / to sampler input (ps) | 14.4 / 32.0 | 18.2 / 39.9 | 17.0 / 37.6 | 11.4 / 25.5 |
| clock delay, pad to latch clock, rising / falling / mean (ps) | 16.7 / 14.1 / 15.4 | 20.6 / 18.4 / 19.5 | 19.3 / 16.7 / 18.0 | 13.8 / 10.8 / 12.3 |
| sampler aperture (ps) | 23.0 | 26.3 | 25.7 | 20.0 |
| sampler centre (ps) | -5.2 | -7.4 | -1.6 | -4.4 |
| DAC LSB, input-referred (mV) | 0.401 | 0.519 | 0.386 | 0.312 |
| DAC range, input-referred (mV) | -12.82 / +12.42 | -16.61 / +16.09 | -12.34 / +11.95 | -9.99 / +9.67 |
| DAC least / greatest step (LSB) | 0.991 / 1.007 | 0.984 / 1.002 | 0.998 / 1.024 | 0.994 / 1.020 |
| summing pair range, input-referred (mV) | -1.67 / +1.69 | -2.11 / +2.11 | -1.65 / +1.66 | -1.33 / +1.35 |
| loop amplifier transconductance (uA/mV) | 0.0301 | 0.0264 | 0.0276 | 0.0342 |
| loop amplifier offset (mV) | -0.10 | -0.22 | -0.27 | +0.04 |
| loop amplifier input pole (ns) | 412 | 458 | 553 | 337 |
| integrator capacitance (pF) | 4.14 | 4.55 | 4.55 | 3.74 |
| integrator leak (Mohm) | 17.8 | 20.2 | 19.8 | 15.2 |
| integrator rails (mV) | -834 / +624 | -818 / +616 | -937 / +683 | -817 / +603 |
| integrator at ofs_lo / ofs_hi (mV) | -232 / +258 | -305 / +338 | -208 / +245 | -187 / +206 |
| rectifier filter / dc block (ns) | 3.22 / 7.06 | 3.83 / 8.60 | 3.88 / 3.22 | 2.65 / 12.51 |
| comparator assert / release at the rectifier output (mV) | 20.7 / 1.3 | 21.1 / 2.9 | 24.8 / 1.7 | 20.9 / -0.1 |
| deserializer delay (ps) | 6022 | 6295 | 6279 | 5835 |
| channel pulse peak (ps) | 152 | 152 | 151 | 151 |

The model bench then runs the logic's bring-up on the model and prints the figures that the lane starts from.

| figure (model bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim code | 32 | 32 | 32 | 32 |
| with-data integrator state (mV) | -69.6 | -66.4 | -75.9 | -70.3 |
| clock phase at the model's eye centre (ps) | 42.4 | 49.3 | 41.6 | 37.6 |
| eye height at the sampler input (mV) | 552 | 622 | 456 | 499 |
| eye height at stage 2's output (mV) | 179 | 160 | 167 | 201 |
| clock pad to the sampler's decision (ps) | 10.2 | 12.0 | 16.4 | 7.8 |
| sampling instant to either eye edge (ps) | 46.1 | 45.9 | 46.0 | 46.2 |

The model's eye height at stage 2's output from 25 mVppd must be at least 140 mV at every corner (row
stage2_eye_budget). This is the sensitivity budget's 1.5 V at the samplers, referred back through stages 3 and 4
and followers ef2 and ef3. The estimated sensitivity is given under Noise budget.

## Plots

doc/lane_eye_tt.png is the eye at the sampler input (o4p - o4n) at tt and 25 mVppd, with the latch clock crossings.
It was drawn by `make eye` after a `make lane` run on the schematic and committed on a1cce92, before stage 1 was
drawn, as its title says. It was not redrawn from the CI run on ea799dd.

![lane eye at tt](lane_eye_tt.png)

doc/channel_loss.png is the channel's S21 from 0 to 20 GHz, marked at 5 GHz, drawn by benches/channel_check.py
(channel bench).

![channel loss](channel_loss.png)

doc/stage1_layout.png is drawn from the built GDS by layout/plot.py (`make layout-plot`).

![stage 1 layout](stage1_layout.png)

doc/bathtub_tt.png is the estimated error rate against the sampling instant at tt and 25 mVppd, drawn by
benches/bathtub.py (`make bathtub` after `make model`) from the model bench's tt run of the clean-clone CI run on
commit 2019971. The model ran 100,000 bits of PRBS7 in its fine view after its loop settled, and the sampler input
was recorded every 2 ps. Each bit's error probability is Q of its distance from the threshold over the budget's
33.3 mV rms at the sampler input, with 0.3 ps rms of jitter through the bit's slope. The curve crosses 1e-12 at
-49.7 and +27.2 ps from the widest vertical opening, 76.9 ps apart. The noise is taken at its small-signal value
even where the chain limits, so the floor near 5e-17 and the last few picoseconds inside each wall overstate the
error rate. PRBS7 repeats every 127 bits, so the run holds 127 distinct patterns.

![bathtub at tt](bathtub_tt.png)

doc/training_trace.png shows the trim code, the window flags ofs_hi and ofs_lo and the sequencer's state against
time in the logic bench's dark_nominal case (model at tt, RTL in Verilator), drawn by benches/training_plot.py
(`make training-plot` after `make logic`) from the logic bench's run in the clean-clone CI run on commit 2019971.

![training trace](training_trace.png)

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and the named check
must fail on that copy. The verdicts are from the clean-clone CI run on commit ea799dd. In the run on c9454b0 two
faults had given no verdict: the demux bench with the retime latch's clock crossed found no operating point at
ff_cold, and the characterisation's lane deck stalled with la_stage's loads drawn short at ss_cold. The demux
deck now starts from gmin stepping and a nodeset near the bias core's solution, and the characterisation's lane
transient runs at reltol 1e-3 (design notes on the demux fault's operating point and on the characterisation's
lane deck under that fault).

| fault | slip | caught by | verdict |
|---|---|---|---|
| retime_clock_swapped | the retime latch's clock pair crossed | demux_setup_b (demux bench) | caught, 3.4 ps at ff_cold, all 8 values under 30 ps |
| la_stage_load_short | la_stage's loads drawn 1u long in place of 1.38u, about 77 % of their resistance | stage2_eye_budget (model bench) | caught, 122.6 mV at ss_hot, 3 of 4 corners under 140 mV |
| search_centre_stale_edge | the search centre taken from the lo edge register before it is loaded | logic_bench (logic bench) | caught, 6 failures |
| stage1_dac_collectors_crossed | a DAC switch pair's collectors crossed in stage 1's layout | LVS of signoff/stage1.toml | caught |

## Open items

The list of open items (signoff/pending) holds the rows that are not met, with their best figures and the attempts
made, and the open findings. In the clean-clone run on commit 111e29d the rows not met were converter matching
over mismatch at every corner, ck25's high phase over mismatch at ss_hot and ss_cold, and the four op rows at
ff_cold, where the op bench finds no zero-input operating point. Also open: a tree row for the shift register's
settling, the release run, the CI time (438 CPU-minutes in that run), and the passives' crossings, which signoff
cannot hold as a row on the locked corners. The release sweep of the trees passed all 123 of its runs on the
earlier converters (record of sweeps) and has not been run on the present ones.
