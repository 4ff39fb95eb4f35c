Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan, the locked
limits and the tool notes. They worked concrete cases by hand and reported faults they could show. A second
reading of the plan later added the cases R2-1 to R2-4. Each row gives the failing case, its severity, the fix
taken into the design and the test or run that covers it. A run that does not exist yet is written as not run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - At ss_cold stage 4's follower puts the sampler data high at 1.475 V. A clock pair below it needs its base
       near 1.1 V, so Vbc is about +0.5 V and the latch runs in quasi-saturation at 5 GHz.
     - serious
     - Samplers take stage 4's collectors. ef4 feeds only the offset amplifier. Latch clock pairs are driven
       through a follower. Every HBT keeps 0.4 V <= Vce <= 1.6 V and Vbc <= +0.3 V.
     - ``op`` bench at every corner, zero and full input, rows ``hbt_vce_max``, ``hbt_vce_min``,
       ``hbt_vbc_max`` and ``tail_vds``. ``prbs_25mv`` at ss_cold.
   * - DR-2
     - The kit draws a 10 % emitter-area spread per npn13G2 instance whatever its Nx, so a single-device stage-1
       pair gives about 5 mV of offset sigma and a +/-8 mV DAC trims only +/-1.2 sigma.
     - serious
     - Pairs and followers of every stage are four separate Nx=1 instances a side. DAC LSB 0.4 mV, range
       +/-12.8 mV. Fine range +/-4 codes.
     - ``residual_offset`` and ``loop_amp_offset`` over 10 samples at four corners (``offset`` bench). The
       300-sample run of ``make offset-samples`` sizes the DAC, rows ``dac_range_tt`` to ``dac_range_ff_cold``.
       Stage 1 is drawn with its pair in the order ABBA BAAB between shorted dummies and the DAC's units spread
       over one array, and matches its schematic in the LVS of signoff/stage1.toml.
   * - DR-3
     - The loop senses the average of a limited signal, so its sensitivity falls to about 8 at 25 mVppd and 0.25
       at 800 mVppd. A search on a lit line centres far off, and squelch keeps that code.
     - serious
     - Search only on a dark line, checked at the end codes. A lit line keeps the register's code with the loop
       closed and is searched at the first dark period. The model's loop averages the limited output.
     - ``logic`` bench cases ``lit_25mvppd`` and ``lit_800mvppd``, and the model's loop test
       ``test_loop_follows_an_offset_with_data``.
   * - DR-4
     - div2's edges fall with sampler_r's output changes, so demux_a samples within about 10 ps of its data
       moving and its streams can hold bits 0, -1, 2, 1. A rotation-only checker never locks on that.
     - serious
     - Retime latch after sampler_f, div2 edges mid-bit, tree first stage mid-bit, stream map in the datasheet,
       and the lane merges the four streams in that order and aligns them once.
     - ``demux`` bench rows ``demux_setup_a`` to ``demux_streams`` at every corner, and the planted fault
       ``retime_clock_swapped``. The lane's single alignment (``tools/lanemeasure.py``, with a swapped-pair test).
   * - DR-5
     - The model had no clock-path delay and no follower delay, so a clock phase at the model's eye centre
       samples 15 to 30 ps off centre.
     - serious
     - Data delay and clock delay are model parameters from each corner's characterisation.
     - The lane prints the time from its sampling instant to both eye edges (rows ``sample_left_margin`` and
       ``sample_right_margin``, at least 15 ps). The ``demux`` bench prints the clock delay from the clock pad to
       the sampler. The lane compares the model's data and clock delays with the transistors' (rows
       ``model_data_delay`` and ``model_clock_delay``) and the model's sampling instant with the transistor eye
       centre (``model_sampling_instant``).
   * - DR-6
     - Four first-order stages of 15 GHz give about 6.2 GHz with the pad pole, not 8 GHz.
     - moderate
     - Each stage at least 18.5 GHz with its real load, cascodes against Miller capacitance.
     - ``ac`` bench prints each stage's bandwidth with its real load at every corner, rows
       ``stage_bandwidth_1`` to ``stage_bandwidth_4``. Row ``stage1_bandwidth`` of signoff/stage1.toml holds
       the extracted stage 1 at every corner (``stage1`` bench). Its sum nodes first carried about 40 fF each,
       which the drawing cut to 22 fF (design note on stage 1's sum nodes).
   * - DR-7
     - Vce up to 2.0 V was allowed, but the model's vce_max is 1.6 V. A gain pair under a follower sees two
       base-emitter drops, about 1.8 V at -20 C.
     - moderate
     - Cascode on each gain pair (two Nx=1 cascodes a side). Rule Vce <= 1.6 V.
     - As DR-1.
   * - DR-8
     - One release flop driving the dividers of four trees resolves late at slow, and a tree one 2.5 GHz cycle
       late shifts its bits by four, which no rotation recovers.
     - moderate
     - Two-flop synchroniser on the 2.5 GHz clock, then a local release flop per tree on the same edge.
     - ``make tree-release-sweep`` at ss_hot, ss_cold and ff_cold with mismatch seeds, recorded in the record of
       sweeps. With the clock converter's duty restorer and the trees powered up in the transient (commits
       c9454b0 and ea799dd, the same circuits), all 123 runs released the four trees on one ck25 edge, the
       positions on either side of the synchroniser's decision point included (122 to 134 ps ahead of the edge
       at ss_hot, 116 to 126 ps at ss_cold, 50 to 61 ps at ff_cold). Tree rows ``tree_release_setup`` and
       ``tree_release_hold`` at every corner, whose 100 ps guard counts from the ck25 edge.
   * - DR-9
     - rst_n stops the tree dividers and clk312, so a synchronous reset in rx_ctrl is never applied.
     - moderate
     - rx_ctrl resets asynchronously and releases through a synchroniser on clk312. Benches stop clk312 in
       reset.
     - Icarus reset test with clk312 stopped in reset, rows ``logic_reset`` and ``logic_reset_bits``, and the
       same test on the synthesised netlist, rows ``flow_netlist_reset`` and ``flow_netlist_reset_bits``.
   * - DR-10
     - At 25 mVppd the chain output is far over its limit, so model and transistors both show the clip level
       and a model 9 dB low still agrees.
     - moderate
     - The model is also compared where nothing clips (stage 2's eye height and the sampling instant).
     - Lane rows ``model_stage2_eye`` and ``model_sampling_instant``. A circuit slip moves the model with it,
       so it is caught by the absolute row ``stage2_eye_budget`` instead (see P-5).
   * - DR-11
     - With 25 mVppd of data a 10 mV loop-amplifier offset pins the integrator. A 30 ns lane from the dark
       operating point never shows it.
     - moderate
     - Loop-amplifier offset at most 2 mV. The lane starts from the with-data integrator state.
     - The lane starts its integrator from the model's with-data state and prints it. ``loop_amp_offset`` over
       mismatch samples. Chain transient per mV of offset is ``make loop-sensitivity``, recorded in the sweeps (9.4 at 25 mVppd and
       0.25 at 800 mVppd at tt).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - A part powered up on a lit line keeps code 32. With 10 mV of input offset the loop leaves 8.4 mV, and on
       the next dark line the rectifier sees that offset as 16.8 mVppd, so sd_raw stays high and the postponed
       search never starts.
     - serious
     - The preamp input of sd_rect is AC-coupled, so a DC offset can't hold sd_raw. rx_ctrl runs the trim search
       on a lit line before data are accepted, and repeats it at the next dark period.
     - ``logic`` case ``lit_25mvppd`` with 10 mV of chain offset. The hand run with 400 mV of DC difference at s2
       was made on an earlier preamp and not repeated on the AC-coupled one.
   * - R2-2
     - On a dark line with a large offset the end code leaves about 1 mV, the loop nulls it, and the chain's
       noise toggles the words, so the line is called lit and never trimmed. Noiseless transients can't show it.
     - serious
     - rx_ctrl checks codes 0, 16, 32, 48 and 63 and calls the line lit only where two or more toggle. The
       logic bench adds noise.
     - ``logic`` case ``dark_noise_high_offset`` (+11.6 mV, 0.5 mV rms of input-referred noise).
   * - R2-3
     - Rectifier and replica mismatch (10 % area per instance) gives about 3.2 mV sigma against 1.3 mV of
       margin at 5 mVppd, so a third of parts would not release.
     - serious
     - Rectifier and replica built from several instances, comparator offset budgeted between 5 and
       20 mVppd.
     - ``sd_limits`` rows ``sd_asserted_20mv`` and ``sd_released_5mv`` over 10 samples at every corner, and
       ``make sd-mismatch`` for the full search.
   * - R2-4
     - ef4's offset adds to the loop amplifier's. With one HBT a side it has 4.5 mV sigma at 95 C, which
       becomes 1.6 mV at the input with 25 mVppd of data, and the dark-line offset bench hides it.
     - serious
     - ef4, like every follower, is four Nx=1 instances a side. Residual offset is measured with 25 mVppd of
       data.
     - ``residual_offset`` with 25 mVppd of data on mismatch samples (``offset`` bench).

Findings on the first transistor lane
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - sd_rect's tap followers and preamp were DC-coupled to stage 2, so a stage-2 offset pinned the preamp and
       some mismatch samples never asserted.
     - serious
     - The preamp input is AC-coupled through cap_cmim with rhigh bias from the taps' mean. Tap followers (2 a
       side), preamp pair and rectifier (4 a side) and replica (8) are separate Nx=1 instances. The hysteresis
       current is set by an rppd resistor.
     - ``sd`` bench on rx_afe with PRBS7 through the channel at four corners (``sd_assert``, ``sd_release``,
       ``sd_hysteresis``). ``sd_limits`` rows over 10 samples at every corner, each at its trimmed code.
   * - R3-2
     - tree8's divide-by-8 ring clocked at 2.5 GHz ran at 5.2 ns at the slow corners.
     - serious
     - Single-phase divide-by-2 on the falling ck25 edge, a two-flop ring at 1.25 GHz and a flop that retimes the
       word clock. Every divider flop is cleared by reset.
     - Tree rows ``tree_divider_slack``, ``tree_word_setup``, ``tree_word_hold``, ``tree_retime_setup`` and
       ``tree_retime_hold`` at every corner, and ``prbs_word`` in the lane.
   * - R3-3
     - tree_rst's release flops took sync2 through transmission gates and could resolve one edge late, and only
       the first synchroniser flop was cleared by rst_n.
     - serious
     - sync2 and the release flops are cleared by rst_n, the release inputs pass a gate, and the synchroniser and
       release flops run on the falling ck25 edge.
     - Tree rows ``tree_release_setup``, ``tree_release_hold`` and ``tree_words`` at every corner. The release
       sweep is ``make tree-release-sweep`` (recorded, not met at every position, listed).
   * - R3-4
     - The lane's word check searched the tree's delay in one-bit steps, so a boundary slipped by one bit passed
       and the latency followed the wrong delay.
     - serious
     - The word check tries only whole-word delays from the boundary that the release fixes, and no latency is
       printed while a word is wrong.
     - ``test_word_boundary_slipped_by_one_bit_fails``, ``test_release_one_edge_off_fails``,
       ``test_release_counted_from_a_falling_edge`` and ``test_one_wrong_bit_fails_words_and_latency``.
   * - R3-5
     - The loop bench recorded a failed operating point as data and swept the window around code 32 only. The
       DAC covered about 3 sigma of the chain offset.
     - serious
     - The code table is a DC sweep, so a failed point fails the run, with a sweep from code 63 down as the
       retry. The window sweep runs around the found code. The 300-sample run gives 3.04 mV sigma at tt and
       3.92 mV at ss_hot, and the DAC reaches at least 4.0 sigma at every corner, so its size was kept.
     - ``loop`` bench rows ``dac_monotonic``, ``dac_range_*``, ``fine_range_*`` and ``window_width``.
       ``offset`` bench printing each sample's code, edges and failed searches. ``make offset-samples``.
   * - R3-6
     - benches/tree.sp chose its stimulus from temper and vdd in behavioural sources and had no rows.
     - moderate
     - PWL sources from the project's PRBS generator through 50 ohm into CML latches held transparent, the same at
       every corner, with the logic's capture flops and clock root as load.
     - Tree rows at every corner, ``tests/test_tree_source.py``.

Lesser points of the same reading:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - point
     - fix
     - covered by
   * - The ac bench loaded stage 4 with 30 fF.
     - Stage 4 drives the real samplers of cml_deser with the clock held.
     - ``stage_bandwidth_4``.
   * - tail_vds left out the hv sinks on vbnh.
     - op_extremes counts every lv NMOS on vbn and hv NMOS on vbnh, and fails if either kind is missing.
     - ``tail_vds``, ``test_hv_sink_counted``.
   * - The slowest corner's clock swing at the latches was close to 300 mV.
     - It is a row.
     - ``clock_swing``.
   * - div2 always started in the same phase.
     - The demux bench runs a second time with the clock 200 ps later.
     - ``demux_div2_phases``. With ff transistors and wcs passives both runs landed in one phase (hand run).
   * - The bias core spreads the tail currents by about 5 % sigma.
     - Measured, not fixed. 200 samples at ss_hot give 4.7 % on the tail and 5.1 % on the sink, about 1.3 dB of
       gain sigma against 2.4 dB of margin. Smaller-spread cores failed the loop or op benches at crossings.
       Accepted with that margin, which leaves about 3 % of parts below 38 dB at ss_hot. The gain rows hold
       at nominal, and no row of the specification judges gain over mismatch.
     - Hand sample run, recorded here.
   * - An 800 mVppd chain transient with gear integration stopped.
     - The chain bench uses the trapezoidal rule with xmu=0.49.
     - ``overload_800mv``.
   * - The op bench can't reach the AC-coupled rectifier and comparator at full input.
     - Their HBT voltages are taken in the 800 mVppd chain transient.
     - ``sd_vce_max_800mv``, ``sd_vce_min_800mv``, ``sd_vbc_max_800mv``.
   * - The lane started from the dark operating point.
     - The lane starts its integrator from the model's with-data state: from the dark operating point with every
       node held, a switch sets the integrator to the model's voltage in the first 0.5 ns and then opens.
     - The lane prints ``integrator_start_mv``.
   * - PRBS PWLs and the channel's ladder had no generator.
     - benches/demux_source.py, benches/tree_source.py and benches/channel_ladder.py write them.
     - ``tests/test_chain_sources.py``, ``tests/test_tree_source.py``, ``tests/test_channel_check.py``.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P-1
     - The word clock's retiming flop could take the ring's output one 2.5 GHz edge late at ss_hot.
     - serious
     - The retiming flop has its own setup and hold rows, and the release sweep includes ss_hot.
     - ``tree_retime_setup`` and ``tree_retime_hold`` at every corner. ``make tree-release-sweep``.
   * - P-2
     - A lit bring-up at 800 mVppd on an ordinary part moves both window edges by about 8 mV, so the search
       fails and data are never accepted.
     - serious
     - A lit search that fails keeps the register's code with the loop closed, accepts data and searches at the
       first dark period.
     - ``logic`` case ``lit_800mvppd``: data are accepted at 83.1 us, and the dark period sets code 63, the
       dark line's own result. Its window runs past code 63 at tt, and a dark window that an end of the code
       range cuts is kept when two to six of its codes lie in range (design note on the dark search at the end
       of the DAC range). Case ``lit_800mvppd_in_range`` runs the same bring-up on a part at -9.0 mV. The fault
       ``search_centre_stale_edge`` fails ``logic_bench``.
   * - P-3
     - The crossing x* alone misses the held chain's own offset at the found code.
     - serious
     - The offset bench also finds x0 by a DC sweep without data in the same held state and reports x* - x0.
     - ``residual_offset``, ``test_residual_for_either_sign_of_chain_offset``.
   * - P-4
     - Full signal-detect searches over mismatch at four corners cost several CPU hours.
     - serious
     - Each sample checks only the limits in short transients. The full search is a make target.
     - ``sd_asserted_20mv``, ``sd_released_5mv``, ``make sd-mismatch``.
   * - P-5
     - A circuit fault in a block that the model characterises moves the model with it, so agreement rows
       can't catch it.
     - serious
     - The circuit fault is to be planted in a block simulated from its schematic and caught by an absolute row
       of the model bench.
     - Row ``stage2_eye_budget`` (model bench, at least 140 mV at every corner, the samplers' 1.5 V budget
       referred back through stages 3 and 4 and their followers) and the fault ``la_stage_load_short``
       (la_stage's loads drawn 1u long in place of 1.38u). Under the fault the row read 137.9 mV at tt, 122.6 at
       ss_hot and 128.0 at ss_cold, against 179.0, 160.4 and 166.5 without it (hand runs of the model bench on
       a patched copy). Loads at half length and a tail at half its units stopped the characterisation at
       some corners, which the fault check counts as no catch.

Findings on the drawn stage 1 and the crossings
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X-1
     - The first drawing of stage 1 put about 40 fF of wiring on each sum node, ten times the schematic's
       estimate, and cost stage 1 a sixth of its bandwidth.
     - moderate
     - The sum nodes run apart on Metal4 and Metal5 over the switch row (22 fF each).
     - ``stage1_bandwidth`` on the extraction at every corner (signoff/stage1.toml).
   * - X-2
     - With 1 Tohm of rshunt the whole-slice decks lose their operating point at a corner that moves with
       unrelated netlist changes (op at ff_cold, tree at X1, lane at ss_hot, lane characterisation at tt with
       stage 1 extracted).
     - serious
     - rshunt is 1 Gohm in the op, tree and lane decks, and char_lane, which holds no tree, has none.
     - Every op, tree and lane row at the four corners, and the tree bench at the crossings.
   * - X-3
     - At the X4 crossing ckfall's high phase falls to 135 ps and every tree word is wrong.
     - serious
     - The inverters that drive ckfall are skewed to rise fast and fall slowly (150 ps at X4).
     - ``tree_words`` at every corner, and the tree bench at the crossings (recorded sweep).
   * - X-4
     - The samplers' aperture is 20 to 26 ps over the corners (10 to 90 % of the master latch's output at the
       clock crossing, from the model's characterisation), against 15 ps in the plan's block budget.
     - moderate
     - Accepted. The model carries the characterised aperture, and the eye margins around the sampling instant
       keep at least 39 ps each side at every corner with stage 1 extracted.
     - ``sample_left_margin``, ``sample_right_margin`` and ``model_sampling_instant`` at every corner.
   * - X-5
     - On a mismatch sample whose upward trim sweep fails, the offset bench retries from code 63 and needs about
       nine minutes, so with the cores shared it ran past the bench's ten.
     - moderate
     - The offset bench has 20 minutes a run.
     - ``residual_offset`` and ``loop_amp_offset`` on all 40 samples.

Findings in the flow of rx_ctrl
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F-1
     - The flow's port buffer on clk156 made the clock tree builder skip clk156 (CTS-0105), so 371 flops hung
       off one buffer and setup missed by 1.54 ns.
     - serious
     - flow/pre_cts.tcl removes that buffer before the tree is built.
     - ``flow_setup_slow``, ``flow_setup_fast``, ``flow_hold_slow`` and ``flow_hold_fast``.
   * - F-2
     - The timer took pair_q and the released reset as able to change on the clk312 edge where clk156 rises,
       which they never do, and the hold repair's delay cells on the reset then broke recovery by 0.34 ns.
     - moderate
     - A hold multicycle of one clk312 period from clk312 to clk156. Setup is unchanged.
     - ``flow_hold_slow`` and ``flow_hold_fast``.
   * - F-3
     - The PRBS7 checker counted a word's 64 mismatches and added them to its error register in one clk156
       cycle, 7.2 ns at the slow corner against 6.4 ns, so setup missed by 1.00 ns.
     - serious
     - The count is registered and added one cycle later. Errors show in ERRORS one clk156 cycle later.
     - ``flow_setup_slow``, and the logic bench's ``checker_rotations`` and ``squelch_return`` cases.
   * - F-4
     - Icarus 13 does not compile the kit's cell models because of their ``ifnone`` lines.
     - moderate
     - The flow bench simulates a run-time copy without those lines.
     - ``flow_netlist_reset``, ``flow_netlist_reset_bits`` and tests/test_flow_reports.py.
   * - F-5
     - Global routing stopped with GRT-0116 after its own timing repair, at 14 % usage.
     - moderate
     - SKIP_INCREMENTAL_REPAIR, with the repair after the clock tree aiming 0.2 ns above zero setup slack.
     - ``flow_routing``.

Findings on the trained slice
-----------------------------

The slice as built to the specification was reviewed again, with what-if runs in scratch copies and a whole CI run.
The table gives the findings that the converter, lane and mismatch-bench work answers. The figures are schematic
unless stated, from the runs named in the design notes and in the record of the CI run in README.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-4
     - c2c_ck's duty restorer closed an RC loop around three inversions, so with the 5 GHz clock stopped it rang
       and the trees and clk312 ran at a wrong rate. Every bench started from the operating point, which hid it.
       The clock bench on the old cell counted 4 to 11 ck25 edges before the clock arrived and 15 to 41 while it
       was still, at tt, ss_cold and ff_cold.
     - serious
     - The restorer is removed, and c2c_ck has the same stages as c2c with no loop. A self-biased single
       inversion was tried and not kept, because at ss_cold it lost one ck25 cycle at the restart and the
       trees' word boundary moved (design note on the self-biased restorer).
     - The clock bench at every corner (power-up with the clock arriving after the supplies, 20 ns still, restart),
       rows ``clock_start_*``, ``clock_still_*`` and ``clock_restart_*``, and ``converter_clock_held`` on 10
       mismatch samples a corner. In the clean-clone run on commit 336576d every corner counted 0 edges before the
       clock and while it was still, and the words after the start and the restart were right.
   * - R4-5
     - The converter-matching and tree rows had no mismatch samples. The input stage's near-latching diode loads
       let mismatch set ck25's high phase (117 to 296 ps at ss_hot) and the data converters' rise and fall skew.
     - serious
     - The diode loads and their cross-coupled pair are replaced by rhigh loads in the stage that c2c and c2c_ck
       share. ck25's high phase over 10 samples spread from 189.2 to 239.2 ps at ss_hot in the run on commit
       336576d, against 117 to 296 ps before, which is still outside the trees' window there, and the data converters' skew under mismatch
       (-40 to 35 ps) sets the matching. Both rows miss and are listed with their attempts.
     - The converter bench, 10 samples at every corner: ``converter_match`` and the window rows
       ``converter_ck25_high_min_*`` and ``converter_ck25_high_max_*``, whose bounds come from the tree bench's
       window at each corner.
   * - R4-10
     - The lane preset its integrator through a switch and a controlled source on rx_afe's internal node, and
       nothing compared the model's with-data state with the transistors' own.
     - serious
     - The lane sets ctlp and the MIM's inner node by ``.ic`` alone and checks the start in the table it writes.
       A short transistor bench finds the with-data equilibrium by held transients from ``.ic`` starts.
     - ``integrator_state`` at every corner (lane bench), met at every corner since the model carries the
       chain's duty distortion from balanced data, 0.2 to 4.4 % in single lane runs on commit bfac129.
       The budget part of R4-10 is not answered here.
   * - R4-11
     - Lane runs at ss_hot that differed from CI's only in the clock's phase or the input's amplitude stopped
       within 110 ps at the converters' level-shift HBT xq4, from both starts.
     - serious
     - Self-heating is off on the converters' four level-shift HBTs (193 to 309 uW each, a shared rise of 2.1 to
       3.5 K, the data-dependent part under 1.5 mV of vbe), stated beside each device. The lane prints the starts
       it used. A lane at ss_hot with 30 mVppd then stopped at demux_b's clock-pair HBT instead, so self-heating
       is off on the six HBTs of the CML latch too, with their dissipation (0.05 to 1.47 mW) stated in the cell.
     - ``lane_starts`` at every corner: 1 at every corner in the clean-clone run on commit 336576d, against 2 at
       tt in the run on commit 672c5eb.
   * - R4-6
     - Signal detect over mismatch stopped with a time step too small on ss_hot samples 4, 9 and 10, and ngspice
       named stage 1's DAC switch xqs2n.
     - serious
     - The named switch is not the cause. At the stop every device of stage 1 reads NaN, and with self-heating off
       on the 14 switch, fixed-unit and dummy HBTs (6.7 uW to 257 uW each) sample 4 stopped 30 fs later (design
       note on the limit transient's NaN stop). A limit transient that stops this way runs once more with its
       time step held to 5 ps, which runs sample 4 through; samples 9 and 10 now run from their first start.
     - ``sd_asserted_20mv`` and ``sd_released_5mv`` on 10 samples at every corner, from the offset bench. In
       single-corner runs of the offset bench on commits a907116 to d275cff every one of the 40 samples gave a
       value and met both rows.
   * - R4-7
     - The crossing X4 (ss MOS, wcs HBT, bcs resistors and capacitors, 95 C, 2.375 V) was not gated, and no
       corner reached the fast process at 95 C.
     - serious
     - Not answered in CI yet. With bcs resistors c2c_ck's rhigh-loaded nodes sit about a quarter lower, ck25's
       high phase falls to 166 ps, the tree's shift register never shifts and the clock bench's ck25 never
       toggles; the chain at 800 mVppd stops with a time step too small. The op and tree rows at ff_cold and 95 C
       were met. These are single runs outside CI (schematic, stage 1 extracted where the bench contains it); the
       corner is not in signoff/lane.toml until the converters hold their duty against the resistor corner.
     - Not run in CI. crossing_passives stays in signoff/pending.
   * - R4-8
     - Each mismatch sample was trimmed twice, once by the offset bench and once by sd_limits, and a trim table
       could take rows from a sweep that had been declared failed.
     - serious
     - The offset bench trims each sample once and prints the residual offset and the signal-detect limits at
       the found code. The sd_limits bench is removed. A failed sweep gives no row, and a third sweep upward from
       gmin stepping runs when both Newton-start sweeps fail. A table of only the codes that the search asks for
       was measured on tt sample 1 (17 against 25 to 40 CPU seconds) and not kept, because the order of those
       codes is known only from the search's answers and 10 of the 14 points needed gmin stepping.
     - tests/test_offset_limits.py and tests/test_offset_trim.py. On tt sample 1 the merged bench took 139 CPU
       seconds against 181 for the two benches before.
   * - R4-9
     - No known-answer test covered the tree's ten timing figures, the offset bench's printed residual or the
       signal-detect windows.
     - serious
     - Known-answer tests on a synthetic tree run with each worst edge placed first and last, an end-to-end
       offset case on a held chain of either sign of offset, and a slow and a chattering detector. The chattering
       case found that a detector falling again inside the 20 mVppd segment was counted as asserted, which is
       mended in tools/sdsearch.py.
     - tests/test_tree_figures.py, tests/test_offset_bench.py and tests/test_sdsearch.py, and
       tests/test_mutants.py, which applies each of 17 planted measurement bugs in tests/mutants/ to a copy and
       requires the tests that name it to fail.

Lesser points of the same reading answered here: the lane's sampling instants now come from both samplers, and
its eye margins and sampling error are the worse of the two (``sample_left_margin``, ``sample_right_margin`` and
``model_sampling_instant``). The energy figure counts tree 0 and three copies of it, with the three tree loads
on a supply of their own that it leaves out (``energy``). The ten floating pieces of stage 1's extraction are the
bodies of its ten rppd resistors, which Magic extracts as nodes of their own and which carry no metal, so the
drawing is unchanged (design note on stage 1's resistor bodies).
