module rx_sequencer #(
  parameter int WATCH_WORDS = 32,
  parameter int MIN_SETTLE  = 4,
  parameter int LIT_CODES   = 2,
  parameter int WINDOW_MAX  = 6
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  // control and settings
  input  logic        enable_i,
  input  logic        force_search_i,
  input  logic        override_i,
  input  logic [5:0]  trim_reg_i,
  input  logic [15:0] settle_i,
  input  logic [15:0] settle_lit_i,
  input  logic [15:0] bias_i,
  input  logic [15:0] timeout_i,
  input  logic [15:0] signal_timeout_i,

  // line
  input  logic        ofs_hi_i,
  input  logic        ofs_lo_i,
  input  logic        signal_i,
  input  logic [63:0] pair_i,

  // analog control
  output logic [5:0]  trim_o,
  output logic        loop_en_o,
  output logic        run_o,

  // status
  output logic [3:0]  state_o,
  output logic [3:0]  cause_o,
  output logic        trim_done_o,
  output logic        lit_o,
  output logic        pending_o,
  output logic [6:0]  edge_hi_o,
  output logic [6:0]  edge_lo_o,
  output logic        trim_load_o,
  output logic [5:0]  trim_value_o
);

  typedef enum logic [3:0] {
    StIdle     = 4'd0,
    StBias     = 4'd1,
    StLitCheck = 4'd2,
    StSearchHi = 4'd3,
    StSearchLo = 4'd4,
    StTrack    = 4'd5,
    StWait     = 4'd6,
    StRun      = 4'd7,
    StFail     = 4'd8
  } state_e;

  typedef enum logic [3:0] {
    CauseNone          = 4'd0,
    CauseBiasTimeout   = 4'd1,
    CauseLitTimeout    = 4'd2,
    CauseHiTimeout     = 4'd3,
    CauseLoTimeout     = 4'd4,
    CauseTrackTimeout  = 4'd5,
    CauseSignalTimeout = 4'd6,
    CauseHiEdge        = 4'd7,
    CauseLoEdge        = 4'd8,
    CauseWindow        = 4'd9
  } cause_e;

  localparam logic [6:0] NO_EDGE = 7'd64;

  function automatic logic [5:0] lit_code(logic [2:0] index);
    unique case (index)
      3'd0:    return 6'd0;
      3'd1:    return 6'd16;
      3'd2:    return 6'd32;
      3'd3:    return 6'd48;
      default: return 6'd63;
    endcase
  endfunction

  function automatic logic [5:0] middle(logic [6:0] low, logic [6:0] high);
    return 6'(({1'b0, low} + {1'b0, high}) >> 1);
  endfunction

  state_e      state_q, state_d;
  cause_e      cause_q, cause_d;
  logic [27:0] timer_q, timer_d;
  logic [15:0] count_q, count_d;
  logic [5:0]  code_q, code_d;
  logic        loop_en_q, loop_en_d;
  logic [6:0]  low_q, low_d, high_q, high_d;
  logic [6:0]  edge_hi_q, edge_hi_d, edge_lo_q, edge_lo_d;
  logic [2:0]  probe_q, probe_d;
  logic [2:0]  toggles_q, toggles_d;
  logic        toggled_q, toggled_d;
  logic        lit_q, lit_d;
  logic        pending_q, pending_d;
  logic        redo_q, redo_d;
  logic        trim_done_q, trim_done_d;
  logic        flags_bad_q, flags_bad_d;
  logic [6:0]  lo_low_bound_q, lo_low_bound_d;
  logic [6:0]  lo_high_bound_q, lo_high_bound_d;

  logic [15:0] settle_length;
  logic [15:0] search_settle;
  logic        settled;
  logic        word_toggles;
  logic        watch_done;
  logic [3:0]  toggles_total;
  logic [27:0] timer_limit;
  logic        timed_state;
  logic        search_state;
  logic [6:0]  step_low, step_high;
  logic        begin_search;
  logic [5:0]  centre;
  logic        cut_top, cut_bottom;

  assign search_settle = lit_q ? settle_lit_i : settle_i;
  assign settle_length = (state_q == StSearchHi || state_q == StSearchLo) ? search_settle : settle_i;
  assign settled       = count_q >= settle_length && count_q >= 16'(MIN_SETTLE);
  assign watch_done    = {1'b0, count_q} >= {1'b0, settle_length} + 17'(WATCH_WORDS - 1) && settled;

  // a pinned chain gives all-zero or all-one words
  assign word_toggles  = pair_i != '0 && pair_i != '1;
  assign toggles_total = {1'b0, toggles_q} + 4'(toggled_q | word_toggles);

  assign timed_state   = state_q == StBias || state_q == StLitCheck || state_q == StSearchHi ||
                         state_q == StSearchLo || state_q == StTrack || state_q == StWait;
  assign search_state  = state_q == StLitCheck || state_q == StSearchHi || state_q == StSearchLo;
  assign timer_limit   = (state_q == StWait) ? {signal_timeout_i, 12'd0} : {4'd0, timeout_i, 8'd0};

  // A dark window cut by an end of the code range is kept when two to WINDOW_MAX of its codes lie in range.
  // Its missing edge is taken one code past that end, so the code stays inside the window.
  assign cut_top       = !lit_q && low_q == NO_EDGE && edge_hi_q >= NO_EDGE - 7'(WINDOW_MAX) &&
                         edge_hi_q <= NO_EDGE - 7'd2;
  assign cut_bottom    = !lit_q && edge_hi_q == '0 && low_q >= 7'd2 && low_q <= 7'(WINDOW_MAX);
  assign centre        = cut_bottom ? middle(7'd0, low_q - 7'd1) : middle(edge_hi_q, low_q);

  always_comb begin
    state_d         = state_q;
    cause_d         = cause_q;
    count_d         = (count_q == '1) ? count_q : count_q + 16'd1;
    code_d          = code_q;
    loop_en_d       = loop_en_q;
    low_d           = low_q;
    high_d          = high_q;
    edge_hi_d       = edge_hi_q;
    edge_lo_d       = edge_lo_q;
    probe_d         = probe_q;
    toggles_d       = toggles_q;
    toggled_d       = toggled_q;
    lit_d           = lit_q;
    pending_d       = pending_q;
    redo_d          = redo_q;
    trim_done_d     = trim_done_q;
    flags_bad_d     = flags_bad_q;
    lo_low_bound_d  = lo_low_bound_q;
    lo_high_bound_d = lo_high_bound_q;
    trim_load_o     = 1'b0;
    trim_value_o    = code_q;
    step_low        = low_q;
    step_high       = high_q;
    begin_search    = 1'b0;

    unique case (state_q)
      StIdle: begin
        loop_en_d = 1'b0;
        code_d    = trim_reg_i;
        if (enable_i) begin
          state_d = StBias;
          cause_d = CauseNone;
          count_d = '0;
        end
      end

      StBias: begin
        loop_en_d = 1'b0;
        code_d    = trim_reg_i;
        if (count_q >= bias_i) begin
          count_d   = '0;
          loop_en_d = 1'b1;
          if (override_i) begin
            state_d = StTrack;
          end else begin
            begin_search = 1'b1;
          end
        end
      end

      // lit check at five codes
      StLitCheck: begin
        if (settled) begin
          toggled_d = toggled_q | word_toggles;
        end
        if (watch_done) begin
          count_d   = '0;
          toggled_d = 1'b0;
          toggles_d = toggles_total[2:0];
          if (probe_q == 3'd4) begin
            lit_d   = lit_q | (toggles_total >= 4'(LIT_CODES));
            state_d = StSearchHi;
            low_d   = '0;
            high_d  = NO_EDGE;
            code_d  = middle(7'd0, NO_EDGE);
          end else begin
            probe_d = probe_q + 3'd1;
            code_d  = lit_code(probe_q + 3'd1);
          end
        end
      end

      // lowest code with ofs_hi low
      StSearchHi: begin
        if (low_q == high_q) begin
          edge_hi_d = low_q;
          count_d   = '0;
          if (low_q == NO_EDGE || (low_q == '0 && lit_q)) begin
            if (lit_q) begin
              state_d   = StTrack;
              code_d    = trim_reg_i;
              pending_d = 1'b1;
            end else begin
              state_d = StFail;
              cause_d = CauseHiEdge;
            end
          end else begin
            state_d = StSearchLo;
            low_d   = '0;
            high_d  = NO_EDGE;
            code_d  = middle(7'd0, NO_EDGE);
          end
        end else if (settled) begin
          if (ofs_hi_i && ofs_lo_i) begin
            flags_bad_d = 1'b1;
          end
          if (ofs_lo_i) begin
            if ({1'b0, code_q} < lo_high_bound_q) lo_high_bound_d = {1'b0, code_q};
          end else begin
            if ({1'b0, code_q} >= lo_low_bound_q) lo_low_bound_d = {1'b0, code_q} + 7'd1;
          end
          if (ofs_hi_i) begin
            step_low = {1'b0, code_q} + 7'd1;
          end else begin
            step_high = {1'b0, code_q};
          end
          low_d   = step_low;
          high_d  = step_high;
          count_d = '0;
          if (step_low != step_high) begin
            code_d = middle(step_low, step_high);
          end
        end
      end

      // lowest code with ofs_lo high
      StSearchLo: begin
        if (low_q == high_q) begin
          edge_lo_d = low_q;
          count_d   = '0;
          if (low_q == '0 || (low_q == NO_EDGE && !cut_top) || (edge_hi_q == '0 && !cut_bottom) ||
              flags_bad_q || edge_hi_q >= low_q || low_q < lo_low_bound_q || low_q > lo_high_bound_q) begin
            if (lit_q) begin
              state_d   = StTrack;
              code_d    = trim_reg_i;
              pending_d = 1'b1;
            end else if (low_q == '0 || low_q == NO_EDGE) begin
              state_d = StFail;
              cause_d = CauseLoEdge;
            end else if (edge_hi_q == '0) begin
              state_d = StFail;
              cause_d = CauseHiEdge;
            end else begin
              state_d = StFail;
              cause_d = CauseWindow;
            end
          end else begin
            // mean of the two edges, rounded down
            state_d      = StTrack;
            code_d       = centre;
            trim_load_o  = 1'b1;
            trim_value_o = centre;
            trim_done_d  = !lit_q;
            pending_d    = lit_q;
          end
        end else if (settled) begin
          if ((ofs_hi_i && ofs_lo_i) || ofs_hi_i != ({1'b0, code_q} < edge_hi_q)) begin
            flags_bad_d = 1'b1;
          end
          if (ofs_lo_i) begin
            step_high = {1'b0, code_q};
          end else begin
            step_low = {1'b0, code_q} + 7'd1;
          end
          low_d   = step_low;
          high_d  = step_high;
          count_d = '0;
          if (step_low != step_high) begin
            code_d = middle(step_low, step_high);
          end
        end
      end

      // dark trim must leave the loop inside its window
      StTrack: begin
        code_d = trim_reg_i;
        redo_d = 1'b0;
        if (settled && (lit_q || override_i || (!ofs_hi_i && !ofs_lo_i))) begin
          state_d = StWait;
        end
      end

      StWait: begin
        code_d = trim_reg_i;
        if (signal_i) begin
          state_d = StRun;
        end
      end

      // repeat the search at the first dark period after a lit one
      StRun: begin
        code_d = trim_reg_i;
        if (!signal_i) begin
          count_d = '0;
          if (pending_q && !override_i) begin
            begin_search = 1'b1;
            redo_d       = 1'b1;
          end else begin
            state_d = StWait;
          end
        end
      end

      StFail: begin
        code_d = trim_reg_i;
      end

      default: begin
        state_d = StFail;
      end
    endcase

    // signal during a search
    if (search_state && signal_i) begin
      if (redo_q) begin
        state_d = StWait;
        code_d  = trim_reg_i;
        redo_d  = 1'b0;
      end else begin
        lit_d = 1'b1;
      end
    end

    // time-out
    if (timed_state && timer_q >= timer_limit) begin
      begin_search = 1'b0;
      state_d      = StFail;
      code_d       = trim_reg_i;
      unique case (state_q)
        StBias:     cause_d = CauseBiasTimeout;
        StLitCheck: cause_d = CauseLitTimeout;
        StSearchHi: cause_d = CauseHiTimeout;
        StSearchLo: cause_d = CauseLoTimeout;
        StTrack:    cause_d = CauseTrackTimeout;
        default:    cause_d = CauseSignalTimeout;
      endcase
    end

    // restart by the control register
    if (force_search_i && state_q != StIdle) begin
      begin_search = 1'b1;
      redo_d       = 1'b0;
      cause_d      = CauseNone;
    end

    // lit check from code 0
    if (begin_search) begin
      state_d         = StLitCheck;
      count_d         = '0;
      loop_en_d       = 1'b1;
      probe_d         = '0;
      code_d          = lit_code(3'd0);
      toggles_d       = '0;
      toggled_d       = 1'b0;
      lit_d           = 1'b0;
      flags_bad_d     = 1'b0;
      lo_low_bound_d  = '0;
      lo_high_bound_d = NO_EDGE;
      edge_hi_d       = NO_EDGE;
      edge_lo_d       = NO_EDGE;
    end

    if (!enable_i) begin
      state_d = StIdle;
    end

    if (state_d != state_q) begin
      timer_d = '0;
    end else begin
      timer_d = (timer_q == '1) ? timer_q : timer_q + 28'd1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StIdle;
      cause_q         <= CauseNone;
      timer_q         <= '0;
      count_q         <= '0;
      code_q          <= 6'd32;
      loop_en_q       <= 1'b0;
      low_q           <= '0;
      high_q          <= '0;
      edge_hi_q       <= NO_EDGE;
      edge_lo_q       <= NO_EDGE;
      probe_q         <= '0;
      toggles_q       <= '0;
      toggled_q       <= 1'b0;
      lit_q           <= 1'b0;
      pending_q       <= 1'b0;
      redo_q          <= 1'b0;
      trim_done_q     <= 1'b0;
      flags_bad_q     <= 1'b0;
      lo_low_bound_q  <= '0;
      lo_high_bound_q <= NO_EDGE;
    end else begin
      state_q         <= state_d;
      cause_q         <= cause_d;
      timer_q         <= timer_d;
      count_q         <= count_d;
      code_q          <= code_d;
      loop_en_q       <= loop_en_d;
      low_q           <= low_d;
      high_q          <= high_d;
      edge_hi_q       <= edge_hi_d;
      edge_lo_q       <= edge_lo_d;
      probe_q         <= probe_d;
      toggles_q       <= toggles_d;
      toggled_q       <= toggled_d;
      lit_q           <= lit_d;
      pending_q       <= pending_d;
      redo_q          <= redo_d;
      trim_done_q     <= trim_done_d;
      flags_bad_q     <= flags_bad_d;
      lo_low_bound_q  <= lo_low_bound_d;
      lo_high_bound_q <= lo_high_bound_d;
    end
  end

  assign trim_o      = code_q;
  assign loop_en_o   = loop_en_q;
  assign run_o       = state_q == StRun;
  assign state_o     = state_q;
  assign cause_o     = cause_q;
  assign trim_done_o = trim_done_q;
  assign lit_o       = lit_q;
  assign pending_o   = pending_q;
  assign edge_hi_o   = edge_hi_q;
  assign edge_lo_o   = edge_lo_q;

endmodule
