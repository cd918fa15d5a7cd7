`timescale 1ns / 1ps

module pll_ctrl #(
  parameter int SEARCH_SETTLE = 10,
  parameter int SEARCH_INTEGRATE = 18,
  parameter int TRIM_SETTLE = 8,
  parameter int TRIM_INTEGRATE = 24,
  parameter int SYNC = 2,
  parameter int BAND_FAST = 7,
  parameter int FLL_SETTLE = 80,
  parameter int LOCK_CLEAN = 64,
  parameter int LOSS_FLAGS = 4,
  parameter int LOSS_WINDOW = 16,
  parameter int CAL_TIMEOUT = 1000,
  parameter int BIAS_CYCLES = 50,
  parameter int CLOSE_RESET = 3,
  parameter int BACKGROUND_PAUSE = 1000
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [2:0] speed_bin,
  input  logic       fll_sign,
  input  logic       duty_sign,
  input  logic [2:0] win,
  input  logic       early,
  input  logic       late,
  output logic [3:0] band,
  output logic [2:0] band_range,
  output logic       hold,
  output logic       fll_en,
  output logic       fll_rst,
  output logic       trim_en,
  output logic       cp_en,
  output logic       div_rst,
  output logic       fll_div_rst,
  output logic       fll_strobe,
  output logic       band_fast,
  output logic [7:0] trim,
  output logic [5:0] icp,
  output logic [4:0] n,
  output logic [5:0] dcc_code,
  output logic       lock,
  output logic       cal_err
);

  `include "pump_codes.svh"

  localparam int SEARCH_LAST = SEARCH_SETTLE + SEARCH_INTEGRATE + SYNC;
  localparam int TRIM_LAST = TRIM_SETTLE + TRIM_INTEGRATE + SYNC;
  localparam int LONGEST_A = (SEARCH_LAST > TRIM_LAST) ? SEARCH_LAST : TRIM_LAST;
  localparam int LONGEST_B = (BIAS_CYCLES > FLL_SETTLE) ? BIAS_CYCLES : FLL_SETTLE;
  localparam int LONGEST_C = (LOCK_CLEAN > BACKGROUND_PAUSE) ? LOCK_CLEAN : BACKGROUND_PAUSE;
  localparam int LONGEST_AB = (LONGEST_A > LONGEST_B) ? LONGEST_A : LONGEST_B;
  localparam int LONGEST = (LONGEST_AB > LONGEST_C) ? LONGEST_AB : LONGEST_C;
  localparam int COUNT_BITS = $clog2(LONGEST + 2);
  localparam int TIMER_BITS = $clog2(CAL_TIMEOUT + 2);
  localparam int FAST_BITS = $clog2(BAND_FAST + 2);
  localparam logic [2:0] NO_BIN = 3'd7;

  typedef enum logic [3:0] {
    S_BIAS,
    S_READ,
    S_CLOSE,
    S_SETTLE,
    S_WINDOW,
    S_HANDOVER,
    S_LOCKING,
    S_LOCKED,
    S_ERROR
  } state_t;

  typedef enum logic [2:0] {
    R_TRIM,
    R_BACKGROUND,
    R_PICK,
    R_CHECK,
    R_SEARCH
  } read_t;

  typedef enum logic [1:0] {
    WALK_NONE,
    WALK_DOWN,
    WALK_UP
  } walk_t;

  typedef enum logic [1:0] {
    STEP_NONE,
    STEP_DOWN,
    STEP_UP
  } step_t;

  // input synchronisers
  logic [6:0] sync_first, sync_second;
  logic sign_sync, early_sync, late_sync, duty_sync;
  logic below_sync, half_sync, above_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first <= 7'd0;
      sync_second <= 7'd0;
    end else begin
      sync_first <= {duty_sign, late, early, win, fll_sign};
      sync_second <= sync_first;
    end
  end

  assign sign_sync = sync_second[0];
  assign below_sync = sync_second[1];
  assign half_sync = sync_second[2];
  assign above_sync = sync_second[3];
  assign early_sync = sync_second[4];
  assign late_sync = sync_second[5];

  // duty sign held for the corrector's counter
  assign duty_sync = sync_second[6];

  // sequence state
  state_t state, state_next;
  read_t read_kind, read_kind_next;
  walk_t search_walk, search_walk_next;
  step_t last_step, last_step_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [FAST_BITS-1:0] fast_count, fast_count_next;

  // calibration registers
  logic [2:0] bin, bin_next;
  logic [7:0] trim_code, trim_code_next;
  logic [7:0] trim_trial, trim_trial_next;
  logic [7:0] trim_bit, trim_bit_next;
  logic trim_valid, trim_valid_next;
  logic range_valid, range_valid_next;
  logic [2:0] pick_base, pick_base_next;
  logic [2:0] pick_bit, pick_bit_next;
  logic [3:0] search_base, search_base_next;
  logic [3:0] search_bit, search_bit_next;
  logic [3:0] search_low, search_low_next;
  logic [3:0] search_top, search_top_next;
  logic [27:0] stored_band, stored_band_next;
  logic [6:0] stored_valid, stored_valid_next;
  logic [6:0] bin_error, bin_error_next;
  logic range_error, range_error_next;
  logic below_first, below_first_next;
  logic above_first, above_first_next;
  logic [LOSS_WINDOW-1:0] flag_history, flag_history_next;
  logic [TIMER_BITS-1:0] cal_count, cal_count_next;
  logic cal_timing, cal_timing_next;
  logic cal_full, cal_full_next;

  // registered outputs
  logic [3:0] band_next;
  logic [2:0] band_range_next;
  logic hold_next, fll_en_next, fll_rst_next, trim_en_next, cp_en_next;
  logic div_rst_next, fll_div_rst_next, fll_strobe_next, band_fast_next;
  logic [7:0] trim_next;
  logic [5:0] icp_next;
  logic [4:0] n_next;
  logic [5:0] dcc_code_next;
  logic lock_next, cal_err_next;

  // requests within one cycle
  logic launch;
  read_t launch_kind;
  logic [3:0] launch_band;
  logic [2:0] launch_range;
  logic [4:0] launch_n;
  logic [7:0] launch_trim;
  logic begin_relock, begin_narrow, begin_full, begin_pick, begin_close, enter_error;
  logic discard_background;
  logic [3:0] predicted, close_band, low;
  logic [2:0] full_range;
  logic [3:0] base;
  logic [2:0] setting;
  logic [7:0] trim_result;
  logic read_trim, decide, flag, bin_request, cold;
  int settle, integrate, last, shifted;

  // flagged cycles in the loss window
  function automatic int count_ones(input logic [LOSS_WINDOW-1:0] flags);
    count_ones = 0;
    for (int k = 0; k < LOSS_WINDOW; k++) begin
      count_ones = count_ones + flags[k];
    end
  endfunction

  function automatic logic [4:0] ratio(input logic [2:0] speed);
    ratio = 5'd13 + {2'b00, speed};
  endfunction

  always_comb begin
    state_next = state;
    read_kind_next = read_kind;
    search_walk_next = search_walk;
    last_step_next = last_step;
    count_next = count;
    fast_count_next = (fast_count != 0) ? fast_count - 1'b1 : fast_count;

    bin_next = bin;
    trim_code_next = trim_code;
    trim_trial_next = trim_trial;
    trim_bit_next = trim_bit;
    trim_valid_next = trim_valid;
    range_valid_next = range_valid;
    pick_base_next = pick_base;
    pick_bit_next = pick_bit;
    search_base_next = search_base;
    search_bit_next = search_bit;
    search_low_next = search_low;
    search_top_next = search_top;
    stored_band_next = stored_band;
    stored_valid_next = stored_valid;
    bin_error_next = bin_error;
    range_error_next = range_error;
    below_first_next = below_first;
    above_first_next = above_first;
    flag_history_next = flag_history;
    cal_count_next = cal_timing ? cal_count + 1'b1 : cal_count;
    cal_timing_next = cal_timing;
    cal_full_next = cal_full;

    band_next = band;
    band_range_next = band_range;
    hold_next = hold;
    fll_en_next = fll_en;
    fll_rst_next = fll_rst;
    trim_en_next = trim_en;
    cp_en_next = cp_en;
    div_rst_next = 1'b0;
    fll_div_rst_next = 1'b0;
    fll_strobe_next = 1'b0;
    trim_next = trim;
    icp_next = icp;
    n_next = n;
    dcc_code_next = 6'd32;
    lock_next = lock;

    launch = 1'b0;
    launch_kind = R_SEARCH;
    launch_band = band;
    launch_range = band_range;
    launch_n = n;
    launch_trim = trim;
    begin_relock = 1'b0;
    begin_narrow = 1'b0;
    begin_full = 1'b0;
    begin_pick = 1'b0;
    begin_close = 1'b0;
    enter_error = 1'b0;
    discard_background = 1'b0;
    predicted = band;
    close_band = band;
    full_range = band_range;
    low = 4'd0;
    base = search_base;
    setting = pick_base;
    trim_result = trim_trial;

    read_trim = (read_kind == R_TRIM) || (read_kind == R_BACKGROUND);
    settle = read_trim ? TRIM_SETTLE : SEARCH_SETTLE;
    integrate = read_trim ? TRIM_INTEGRATE : SEARCH_INTEGRATE;
    last = settle + integrate + SYNC;
    decide = 1'b0;
    flag = early_sync || late_sync;
    bin_request = (speed_bin != NO_BIN) && (speed_bin != bin);
    // a bin asked for during the trim or the pick is taken by the search after the pick
    cold = (state == S_BIAS) || ((state == S_READ) &&
           ((read_kind == R_TRIM) || (read_kind == R_PICK) || (read_kind == R_CHECK)));
    shifted = 0;

    case (state)
      // bias start, the divider held
      S_BIAS: begin
        div_rst_next = 1'b1;
        count_next = count + 1'b1;
        if (count == BIAS_CYCLES - 1) begin
          trim_bit_next = 8'h80;
          trim_trial_next = 8'h80;
          launch = 1'b1;
          launch_kind = R_TRIM;
          launch_trim = 8'h80;
        end
      end

      // one read of the sign latch, decided SYNC cycles after the strobe's cycle
      S_READ: begin
        count_next = count + 1'b1;
        if (count == settle - 1) begin
          fll_rst_next = 1'b0;
        end
        if (count == settle + integrate - 1) begin
          fll_strobe_next = 1'b1;
        end
        if (count == settle + integrate) begin
          fll_rst_next = 1'b1;
        end
        if (count == last) begin
          decide = 1'b1;
        end

        if (decide && read_trim) begin
          trim_result = sign_sync ? (trim_trial & ~trim_bit) : trim_trial;
          if (trim_bit == 8'h01) begin
            trim_code_next = trim_result;
            trim_trial_next = trim_result;
            trim_next = trim_result;
            trim_en_next = 1'b0;
            if (read_kind == R_TRIM) begin
              trim_valid_next = 1'b1;
              if (!range_valid) begin
                begin_pick = 1'b1;
              end else begin
                begin_narrow = 1'b1;
                predicted = stored_valid[bin] ? stored_band[bin*4 +: 4] : band;
              end
            end else begin
              state_next = S_LOCKED;
              count_next = '0;
            end
          end else begin
            trim_bit_next = trim_bit >> 1;
            trim_trial_next = trim_result | (trim_bit >> 1);
            launch = 1'b1;
            launch_kind = read_kind;
            launch_trim = trim_result | (trim_bit >> 1);
          end
        end

        // band_range pick, band 15 at N = 20
        if (decide && (read_kind == R_PICK)) begin
          setting = sign_sync ? pick_base + pick_bit : pick_base;
          pick_base_next = setting;
          launch = 1'b1;
          if (pick_bit == 3'd1) begin
            launch_kind = R_CHECK;
            launch_band = 4'd0;
            launch_range = setting;
            launch_n = 5'd13;
          end else begin
            pick_bit_next = pick_bit >> 1;
            launch_kind = R_PICK;
            launch_band = 4'd15;
            launch_range = setting + (pick_bit >> 1) - 3'd1;
            launch_n = 5'd20;
          end
        end

        // band 0 at N = 13 on the picked setting
        if (decide && (read_kind == R_CHECK)) begin
          if (sign_sync) begin
            range_valid_next = 1'b1;
            range_error_next = 1'b0;
            begin_full = 1'b1;
          end else begin
            range_error_next = 1'b1;
            enter_error = 1'b1;
          end
        end

        // band search, then outward one read at a time from an edge of the eight bands
        if (decide && (read_kind == R_SEARCH)) begin
          if (search_walk == WALK_NONE) begin
            base = sign_sync ? search_base + search_bit : search_base;
            search_base_next = base;
            if (search_bit == 4'd1) begin
              if ((base == search_low) && (search_low != 4'd0)) begin
                search_walk_next = WALK_DOWN;
                launch = 1'b1;
                launch_band = base;
              end else if ((base == search_top) && (search_top != 4'd15)) begin
                search_walk_next = WALK_UP;
                launch = 1'b1;
                launch_band = base + 4'd1;
              end else begin
                begin_close = 1'b1;
                close_band = base;
              end
            end else begin
              search_bit_next = search_bit >> 1;
              launch = 1'b1;
              launch_band = base + (search_bit >> 1);
            end
          end else if (search_walk == WALK_DOWN) begin
            if (sign_sync) begin
              begin_close = 1'b1;
              close_band = search_base;
            end else if (search_base == 4'd1) begin
              begin_close = 1'b1;
              close_band = 4'd0;
            end else begin
              search_base_next = search_base - 4'd1;
              launch = 1'b1;
              launch_band = search_base - 4'd1;
            end
          end else begin
            if (!sign_sync) begin
              begin_close = 1'b1;
              close_band = search_base;
            end else if (search_base == 4'd14) begin
              begin_close = 1'b1;
              close_band = 4'd15;
            end else begin
              search_base_next = search_base + 4'd1;
              launch = 1'b1;
              launch_band = search_base + 4'd2;
            end
          end
        end
      end

      // FLL closed with the comparator still in reset
      S_CLOSE: begin
        count_next = count + 1'b1;
        if (count == CLOSE_RESET - 2) begin
          fll_div_rst_next = 1'b1;
        end
        if (count == CLOSE_RESET - 1) begin
          fll_rst_next = 1'b0;
          state_next = S_SETTLE;
          count_next = '0;
        end
      end

      S_SETTLE: begin
        count_next = count + 1'b1;
        if (count == FLL_SETTLE - 1) begin
          below_first_next = below_sync;
          above_first_next = above_sync;
          state_next = S_WINDOW;
          count_next = '0;
        end
      end

      // window check: both ends must read alike on two successive edges
      S_WINDOW: begin
        if ((below_sync != below_first) || (above_sync != above_first)) begin
          below_first_next = below_sync;
          above_first_next = above_sync;
        end else if (below_sync && (last_step != STEP_UP)) begin
          if (band != 4'd0) begin
            band_next = band - 4'd1;
            last_step_next = STEP_DOWN;
            state_next = S_SETTLE;
            count_next = '0;
          end else if (band_range != 3'd0) begin
            begin_full = 1'b1;
            full_range = band_range - 3'd1;
            stored_valid_next = 7'd0;
          end else begin
            bin_error_next[bin] = 1'b1;
            enter_error = 1'b1;
          end
        end else if (above_sync && !below_sync && (last_step != STEP_DOWN)) begin
          if (band != 4'd15) begin
            band_next = band + 4'd1;
            last_step_next = STEP_UP;
            state_next = S_SETTLE;
            count_next = '0;
          end else if (band_range != 3'd7) begin
            begin_full = 1'b1;
            full_range = band_range + 3'd1;
            stored_valid_next = 7'd0;
          end else begin
            bin_error_next[bin] = 1'b1;
            enter_error = 1'b1;
          end
        end else begin
          // hand-over: divider held and detector cleared for one cycle
          div_rst_next = 1'b1;
          fll_en_next = 1'b0;
          fll_rst_next = 1'b1;
          cp_en_next = 1'b1;
          icp_next = pump_code(bin, band, half_sync);
          state_next = S_HANDOVER;
        end
      end

      S_HANDOVER: begin
        state_next = S_LOCKING;
        count_next = '0;
      end

      S_LOCKING: begin
        if (flag) begin
          count_next = '0;
        end else if (count == LOCK_CLEAN - 1) begin
          lock_next = 1'b1;
          stored_band_next[bin*4 +: 4] = band;
          stored_valid_next[bin] = 1'b1;
          bin_error_next[bin] = 1'b0;
          cal_timing_next = 1'b0;
          flag_history_next = '0;
          state_next = S_LOCKED;
          count_next = '0;
        end else begin
          count_next = count + 1'b1;
        end
      end

      // background trim in the shadow register
      S_LOCKED: begin
        count_next = count + 1'b1;
        if (count == BACKGROUND_PAUSE - 1) begin
          trim_bit_next = 8'h80;
          trim_trial_next = 8'h80;
          launch = 1'b1;
          launch_kind = R_BACKGROUND;
          launch_trim = 8'h80;
        end
      end

      default: begin
      end
    endcase

    // loss of lock
    if (lock) begin
      flag_history_next = (flag_history << 1) | {{(LOSS_WINDOW-1){1'b0}}, flag};
      if (count_ones(flag_history_next) >= LOSS_FLAGS) begin
        lock_next = 1'b0;
        discard_background = 1'b1;
        begin_relock = 1'b1;
        predicted = stored_valid[bin] ? stored_band[bin*4 +: 4] : band;
      end
    end

    // change of speed bin
    if (bin_request) begin
      bin_next = speed_bin;
      if (!cold) begin
        lock_next = 1'b0;
        discard_background = 1'b1;
        begin_relock = 1'b1;
        shifted = band;
        shifted = shifted + speed_bin - bin;
        if (stored_valid[speed_bin]) begin
          predicted = stored_band[speed_bin*4 +: 4];
        end else if (shifted < 0) begin
          predicted = 4'd0;
        end else if (shifted > 15) begin
          predicted = 4'd15;
        end else begin
          predicted = shifted;
        end
      end
    end

    // calibration timeout
    if (cal_timing && !lock_next && !begin_relock && !enter_error && (cal_count == CAL_TIMEOUT - 1)) begin
      stored_valid_next[bin] = 1'b0;
      if (cal_full) begin
        bin_error_next[bin] = 1'b1;
        cal_timing_next = 1'b0;
      end else begin
        begin_full = 1'b1;
        full_range = band_range;
      end
    end

    // a discarded background search puts the committed code back on this edge
    if (discard_background) begin
      trim_code_next = trim_code;
      trim_next = trim_code;
      trim_en_next = 1'b0;
    end

    if (begin_relock) begin
      if (!trim_valid) begin
        trim_bit_next = 8'h80;
        trim_trial_next = 8'h80;
        launch = 1'b1;
        launch_kind = R_TRIM;
        launch_trim = 8'h80;
      end else if (!range_valid) begin
        begin_pick = 1'b1;
      end else begin
        begin_narrow = 1'b1;
      end
    end

    if (begin_pick) begin
      pick_base_next = 3'd0;
      pick_bit_next = 3'd4;
      launch = 1'b1;
      launch_kind = R_PICK;
      launch_band = 4'd15;
      launch_range = 3'd3;
      launch_n = 5'd20;
    end

    // eight bands centred on the prediction, the first read on the prediction itself
    if (begin_narrow) begin
      if (predicted < 4'd4) begin
        low = 4'd0;
      end else if (predicted > 4'd11) begin
        low = 4'd8;
      end else begin
        low = predicted - 4'd4;
      end
      search_low_next = low;
      search_top_next = low + 4'd7;
      search_base_next = low;
      search_bit_next = 4'd4;
      search_walk_next = WALK_NONE;
      cal_count_next = '0;
      cal_timing_next = 1'b1;
      cal_full_next = 1'b0;
      launch = 1'b1;
      launch_kind = R_SEARCH;
      launch_band = low + 4'd4;
      launch_range = band_range;
      launch_n = ratio(bin_next);
    end

    if (begin_full) begin
      search_low_next = 4'd0;
      search_top_next = 4'd15;
      search_base_next = 4'd0;
      search_bit_next = 4'd8;
      search_walk_next = WALK_NONE;
      cal_count_next = '0;
      cal_timing_next = 1'b1;
      cal_full_next = 1'b1;
      launch = 1'b1;
      launch_kind = R_SEARCH;
      launch_band = 4'd8;
      launch_range = full_range;
      launch_n = ratio(bin_next);
    end

    // FLL closes on the searched band
    if (begin_close) begin
      band_next = close_band;
      hold_next = 1'b0;
      fll_en_next = 1'b1;
      fll_rst_next = 1'b1;
      last_step_next = STEP_NONE;
      search_walk_next = WALK_NONE;
      state_next = S_CLOSE;
      count_next = '0;
    end

    if (enter_error) begin
      hold_next = 1'b1;
      fll_en_next = 1'b0;
      fll_rst_next = 1'b1;
      cp_en_next = 1'b0;
      trim_en_next = 1'b0;
      lock_next = 1'b0;
      cal_timing_next = 1'b0;
      state_next = S_ERROR;
    end

    // start of a read
    if (launch) begin
      state_next = S_READ;
      read_kind_next = launch_kind;
      count_next = '0;
      fll_rst_next = 1'b1;
      fll_en_next = 1'b0;
      fll_strobe_next = 1'b0;
      if ((launch_kind == R_TRIM) || (launch_kind == R_BACKGROUND)) begin
        trim_next = launch_trim;
        trim_en_next = 1'b1;
        div_rst_next = 1'b0;
      end else begin
        band_next = launch_band;
        band_range_next = launch_range;
        n_next = launch_n;
        hold_next = 1'b1;
        cp_en_next = 1'b0;
        lock_next = 1'b0;
        trim_en_next = 1'b0;
        trim_next = trim_code_next;
        div_rst_next = 1'b1;
        fll_div_rst_next = 1'b1;
        fast_count_next = BAND_FAST;
      end
    end

    if ((band_next != band) || (band_range_next != band_range)) begin
      fast_count_next = BAND_FAST;
    end
    band_fast_next = (state_next == S_BIAS) || (fast_count_next != 0);
    cal_err_next = (bin_error_next != 7'd0) || range_error_next;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_BIAS;
      read_kind <= R_TRIM;
      search_walk <= WALK_NONE;
      last_step <= STEP_NONE;
      count <= '0;
      fast_count <= '0;
      bin <= 3'd0;
      trim_code <= 8'd128;
      trim_trial <= 8'd128;
      trim_bit <= 8'h80;
      trim_valid <= 1'b0;
      range_valid <= 1'b0;
      pick_base <= 3'd0;
      pick_bit <= 3'd4;
      search_base <= 4'd0;
      search_bit <= 4'd8;
      search_low <= 4'd0;
      search_top <= 4'd15;
      stored_band <= 28'd0;
      stored_valid <= 7'd0;
      bin_error <= 7'd0;
      range_error <= 1'b0;
      below_first <= 1'b0;
      above_first <= 1'b0;
      flag_history <= '0;
      cal_count <= '0;
      cal_timing <= 1'b0;
      cal_full <= 1'b0;
      band <= 4'd0;
      band_range <= 3'd0;
      hold <= 1'b1;
      fll_en <= 1'b0;
      fll_rst <= 1'b1;
      trim_en <= 1'b0;
      cp_en <= 1'b0;
      div_rst <= 1'b1;
      fll_div_rst <= 1'b1;
      fll_strobe <= 1'b0;
      band_fast <= 1'b1;
      trim <= 8'd128;
      icp <= 6'd0;
      n <= 5'd13;
      dcc_code <= 6'd32;
      lock <= 1'b0;
      cal_err <= 1'b0;
    end else begin
      state <= state_next;
      read_kind <= read_kind_next;
      search_walk <= search_walk_next;
      last_step <= last_step_next;
      count <= count_next;
      fast_count <= fast_count_next;
      bin <= bin_next;
      trim_code <= trim_code_next;
      trim_trial <= trim_trial_next;
      trim_bit <= trim_bit_next;
      trim_valid <= trim_valid_next;
      range_valid <= range_valid_next;
      pick_base <= pick_base_next;
      pick_bit <= pick_bit_next;
      search_base <= search_base_next;
      search_bit <= search_bit_next;
      search_low <= search_low_next;
      search_top <= search_top_next;
      stored_band <= stored_band_next;
      stored_valid <= stored_valid_next;
      bin_error <= bin_error_next;
      range_error <= range_error_next;
      below_first <= below_first_next;
      above_first <= above_first_next;
      flag_history <= flag_history_next;
      cal_count <= cal_count_next;
      cal_timing <= cal_timing_next;
      cal_full <= cal_full_next;
      band <= band_next;
      band_range <= band_range_next;
      hold <= hold_next;
      fll_en <= fll_en_next;
      fll_rst <= fll_rst_next;
      trim_en <= trim_en_next;
      cp_en <= cp_en_next;
      div_rst <= div_rst_next;
      fll_div_rst <= fll_div_rst_next;
      fll_strobe <= fll_strobe_next;
      band_fast <= band_fast_next;
      trim <= trim_next;
      icp <= icp_next;
      n <= n_next;
      dcc_code <= dcc_code_next;
      lock <= lock_next;
      cal_err <= cal_err_next;
    end
  end

endmodule
