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
     - ``residual_offset`` over 10 samples at four corners (offset bench not built yet, pending).
   * - DR-3
     - The loop senses the average of a limited signal, so its sensitivity falls to about 8 at 25 mVppd and 0.25
       at 800 mVppd. A search on a lit line centres far off, and squelch keeps that code.
     - serious
     - Search only on a dark line, checked at the end codes. A lit line keeps the register's code with the loop
       closed and is searched at the first dark period. The model's loop averages the limited output.
     - Logic bench cases lit at reset (logic not built yet, pending).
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
       the sampler. Model against transistor delays (model not built yet, pending).
   * - DR-6
     - Four first-order stages of 15 GHz give about 6.2 GHz with the pad pole, not 8 GHz.
     - moderate
     - Each stage at least 18.5 GHz with its real load, cascodes against Miller capacitance.
     - ``ac`` bench prints each stage's bandwidth with its real load at every corner, rows
       ``stage_bandwidth_1`` to ``stage_bandwidth_4``.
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
     - Release sweep of the four divider chains at ss_cold and ff_cold (not run yet, pending).
   * - DR-9
     - rst_n stops the tree dividers and clk312, so a synchronous reset in rx_ctrl is never applied.
     - moderate
     - rx_ctrl resets asynchronously and releases through a synchroniser on clk312. Benches stop clk312 in
       reset.
     - Icarus reset test (logic not built yet, pending).
   * - DR-10
     - At 25 mVppd the chain output is far over its limit, so model and transistors both show the clip level
       and a model 9 dB low still agrees.
     - moderate
     - The model is also compared where nothing clips (stage 2's eye height and the sampling instant).
     - Model goals (not built yet, pending).
   * - DR-11
     - With 25 mVppd of data a 10 mV loop-amplifier offset pins the integrator. A 30 ns lane from the dark
       operating point never shows it.
     - moderate
     - Loop-amplifier offset at most 2 mV. The lane starts from the with-data integrator state.
     - The lane prints its integrator start state. Chain transient per mV of offset (not run yet, pending).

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
     - The rectifier input is AC-coupled, so a DC offset can't hold sd_raw. rx_ctrl must also run the trim search on
       a lit line before data are accepted, and repeat it at the next dark period.
     - A hand run of sd_rect with 400 mV of DC difference at s2 and no signal left sd_raw low. It was run on an
       earlier preamp and not repeated on the final one, and it is no project bench yet. The logic bench case lit
       at reset with 10 mV of offset is not built yet (pending).
   * - R2-2
     - On a dark line with a large offset the end code leaves about 1 mV, the loop nulls it, and the chain's
       noise toggles the words, so the line is called lit and never trimmed. Noiseless transients can't show it.
     - serious
     - rx_ctrl must check codes 0, 32 and 63 and call the line lit only where two or more toggle. The logic
       bench adds noise.
     - Logic bench with noise (not built yet, pending).
   * - R2-3
     - Rectifier and replica mismatch (10 % area per instance) gives about 3.2 mV sigma against 1.3 mV of
       margin at 5 mVppd, so a third of parts would not release.
     - serious
     - Rectifier and replica built from several instances, comparator offset budgeted between 5 and
       20 mVppd.
     - ``sd`` bench over mismatch samples at every corner (not run yet, pending).
   * - R2-4
     - ef4's offset adds to the loop amplifier's. With one HBT a side it has 4.5 mV sigma at 95 C, which
       becomes 1.6 mV at the input with 25 mVppd of data, and the dark-line offset bench hides it.
     - serious
     - ef4, like every follower, is four Nx=1 instances a side. Residual offset is measured with 25 mVppd of
       data.
     - ``residual_offset`` with data on mismatch samples (offset bench not built yet, pending).
