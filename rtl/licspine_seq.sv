// Reference-domain sequencer
// It presets vctrl, makes one aligned start so that div counts from a known state, and
// runs a four-step binary band search plus a last count on the div-domain counter. The
// loop is then started through a second aligned start, with injection from the release
// and track half a reference period later once the pump's reference has recovered. The
// trim and the lock and loss-of-lock detectors run while track is high.
module licspine_seq #(
  parameter int TRIM_BITS     = 6,
  parameter int COUNT_BITS    = 8,
  parameter int SYNC_CYCLES   = 4,
  parameter int PRESET_CYCLES = 4,
  parameter int ALIGN_CYCLES  = 2,
  parameter int SETTLE_CYCLES = 2,
  parameter int COUNT_CYCLES  = 64,
  parameter int FINE_COUNT    = 4,
  parameter int PUMP_WAIT     = 17,
  parameter int VOTES         = 16,
  parameter int TRIM_BLANK    = 6,
  parameter int LOCK_CYCLES   = 8,
  parameter int LOL_CYCLES    = 4
) (
  input  logic                  clk,
  input  logic                  por_n,
  input  logic                  run_n,

  input  logic                  auto_trim,
  input  logic                  manual_band,
  input  logic                  search_request,
  input  logic [3:0]            manual_code,
  input  logic [TRIM_BITS-1:0]  trim_code,
  input  logic [2:0]            ratio_select,
  input  logic                  keep_vctrl,

  input  logic                  early,
  input  logic                  wide,
  input  logic                  lost,
  input  logic                  div_stopped,

  output logic                  count_window,
  input  logic                  count_done,
  input  logic [COUNT_BITS-1:0] count,

  output logic [3:0]            band,
  output logic [TRIM_BITS-1:0]  trim,
  output logic [2:0]            nsel,
  output logic                  rst,
  output logic                  injen,
  output logic                  track,
  output logic                  preset,
  output logic                  lock,

  output logic [3:0]            state_code,
  output logic                  searching,
  output logic                  cal_fail,
  output logic                  lol_event,
  output logic                  heartbeat
);

  typedef enum logic [3:0] {
    IDLE   = 4'd0,
    PRESET = 4'd1,
    SEARCH = 4'd2,
    PICK   = 4'd3,
    ALIGN  = 4'd4,
    WAIT   = 4'd5,
    TRACK  = 4'd6,
    LOCKED = 4'd7,
    FAIL   = 4'd8
  } state_t;

  typedef enum logic [1:0] {SETTLE, COUNT, COLLECT} phase_t;
  typedef enum logic [1:0] {NONE, UP, DOWN} step_t;

  localparam logic signed [TRIM_BITS-1:0] TRIM_MAX = {1'b0, {(TRIM_BITS-1){1'b1}}};
  localparam logic signed [TRIM_BITS-1:0] TRIM_MIN = {1'b1, {(TRIM_BITS-1){1'b0}}};
  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(COUNT_CYCLES);
  localparam logic [COUNT_BITS-1:0] FINE   = COUNT_BITS'(FINE_COUNT);
  localparam int PUMP_BITS = $clog2(PUMP_WAIT + 2);

  // sequencer state, cleared whenever the reference or the block stops
  state_t                  state, state_next;
  phase_t                  phase, phase_next;
  logic [7:0]              timer, timer_next;
  logic [1:0]              bit_index, bit_index_next;
  logic [3:0]              result, result_next;
  logic [3:0]              trial, trial_next;
  logic [COUNT_BITS-1:0]   trial_count, trial_count_next;
  logic                    window_next;
  logic                    rst_next, injen_next, preset_next, arm, arm_next, lock_next;
  logic                    track_seen;
  logic [PUMP_BITS-1:0]    pump_count, pump_count_next;
  logic [4:0]              vote_count, vote_count_next;
  logic [5:0]              early_count, early_count_next;
  logic [3:0]              blank_count, blank_count_next;
  logic [3:0]              quiet_count, quiet_count_next;
  logic [2:0]              wide_count, wide_count_next;
  step_t                   last_step, last_step_next;
  logic [1:0]              turns, turns_next;

  // codes and flags kept through standby and a lost reference
  logic [3:0]              band_next;
  logic [TRIM_BITS-1:0]    trim_next;
  logic [2:0]              nsel_next;
  logic                    band_valid, band_valid_next;
  logic                    settled, settled_next;
  logic                    cal_fail_next, lol_event_next;
  logic                    done_last, auto_trim_last;
  logic [3:0]              beat;

  // decision helpers
  logic                    sample, done_edge, pump_ready, kept_valid, trim_ready;
  logic                    fast, restart, moved;
  logic [3:0]              pick_code, chosen;
  logic [COUNT_BITS-1:0]   pick_distance, trial_distance, chosen_count;
  logic [6:0]              tally;
  step_t                   step;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
    return value >= TARGET ? value - TARGET : TARGET - value;
  endfunction

  assign sample     = track_seen;
  assign done_edge  = count_done != done_last;
  assign pump_ready = pump_count == PUMP_BITS'(PUMP_WAIT);
  assign kept_valid = band_valid && ratio_select == nsel;
  assign trim_ready = !auto_trim || settled;
  assign fast       = count > TARGET;

  always_comb begin
    state_next       = state;
    phase_next       = phase;
    timer_next       = timer == 8'hff ? timer : timer + 1'b1;
    bit_index_next   = bit_index;
    result_next      = result;
    trial_next       = trial;
    trial_count_next = trial_count;
    window_next      = count_window;
    rst_next         = rst;
    injen_next       = injen;
    preset_next      = preset;
    arm_next         = arm;
    lock_next        = lock;
    pump_count_next  = pump_ready ? pump_count : pump_count + 1'b1;
    vote_count_next  = vote_count;
    early_count_next = early_count;
    blank_count_next = blank_count;
    quiet_count_next = quiet_count;
    wide_count_next  = wide_count;
    last_step_next   = last_step;
    turns_next       = turns;

    band_next        = band;
    trim_next        = trim;
    nsel_next        = nsel;
    band_valid_next  = band_valid;
    settled_next     = settled;
    cal_fail_next    = cal_fail;
    lol_event_next   = lol_event;

    pick_code        = band;
    chosen           = band;
    chosen_count     = count;
    pick_distance    = distance(count);
    trial_distance   = distance(trial_count);
    tally            = '0;
    step             = NONE;
    moved            = 1'b0;

    // restart through the preset
    restart = 1'b0;
    case (state)
      IDLE, PRESET: ;
      SEARCH, PICK:
        restart = ratio_select != nsel || (manual_band && manual_code != band);
      default:
        restart = ratio_select != nsel || (manual_band && manual_code != band)
               || (search_request && !manual_band);
    endcase

    case (state)
      // The settings from pclk need a few ref_clk cycles to pass the bus synchroniser
      // once the reference is back, so the preset is decided after them.
      IDLE: begin
        rst_next = 1'b1;
        if (timer >= 8'(SYNC_CYCLES - 1)) begin
          state_next  = PRESET;
          timer_next  = '0;
          preset_next = !(keep_vctrl && kept_valid && !search_request);
        end
      end

      PRESET: begin
        // keep_vctrl crosses from pclk while ref_clk restarts, so a stale value seen
        // in IDLE is corrected here, toward the preset
        if (!(keep_vctrl && kept_valid && !search_request))
          preset_next = 1'b1;

        // the divider is held in reset while its ratio inputs change
        if (ratio_select != nsel) begin
          nsel_next       = ratio_select;
          band_valid_next = 1'b0;
        end
        // after a stop the release also waits for the pump's reference
        if (timer >= 8'(PRESET_CYCLES - 1)) begin
          if (manual_band) begin
            band_next       = manual_code;
            band_valid_next = 1'b0;
            if (pump_ready) begin
              timer_next = '0;
              rst_next   = 1'b0;
              injen_next = 1'b1;
              state_next = WAIT;
            end
          end else if (search_request || !kept_valid) begin
            timer_next      = '0;
            rst_next        = 1'b0;
            state_next      = SEARCH;
            phase_next      = SETTLE;
            bit_index_next  = 2'd3;
            result_next     = 4'd0;
            trial_next      = 4'd8;
            band_next       = 4'd8;
            band_valid_next = 1'b0;
            cal_fail_next   = 1'b0;
            settled_next    = 1'b0;
            turns_next      = '0;
            last_step_next  = NONE;
            trim_next       = trim_code;
          end else if (pump_ready) begin
            timer_next = '0;
            rst_next   = 1'b0;
            injen_next = 1'b1;
            state_next = WAIT;
          end
        end
      end

      SEARCH, PICK: begin
        case (phase)
          SETTLE:
            if (timer >= 8'(SETTLE_CYCLES - 1)) begin
              timer_next  = '0;
              window_next = 1'b1;
              phase_next  = COUNT;
            end
          COUNT:
            if (timer >= 8'(COUNT_CYCLES - 1)) begin
              window_next = 1'b0;
              phase_next  = COLLECT;
            end
          default:
            if (done_edge) begin
              timer_next = '0;
              phase_next = SETTLE;
              if (state == SEARCH) begin
                // a ring too fast keeps the bit clear, band 15 runs fastest
                result_next      = fast ? result : trial;
                trial_count_next = count;
                if (bit_index == 2'd0) begin
                  if (trial == result_next)
                    pick_code = result_next == 4'd15 ? 4'd15 : result_next + 1'b1;
                  else
                    pick_code = result_next;
                  band_next  = pick_code;
                  state_next = PICK;
                end else begin
                  bit_index_next = bit_index - 1'b1;
                  trial_next     = result_next | (4'd1 << (bit_index - 1'b1));
                  band_next      = trial_next;
                end
              end else begin
                if (band == trial)
                  chosen = band;
                else if (pick_distance < trial_distance)
                  chosen = band;
                else if (trial_distance < pick_distance)
                  chosen = trial;
                else
                  chosen = band < trial ? band : trial;
                chosen_count = chosen == band ? count : trial_count;
                band_next    = chosen;
                if ((chosen == 4'd0 && chosen_count > TARGET + FINE)
                    || (chosen == 4'd15 && chosen_count < TARGET - FINE)) begin
                  cal_fail_next = 1'b1;
                  preset_next   = 1'b0;
                  state_next    = FAIL;
                end else begin
                  band_valid_next = 1'b1;
                  rst_next        = 1'b1;
                  state_next      = ALIGN;
                end
              end
            end
        endcase
        if (div_stopped) begin
          window_next   = 1'b0;
          preset_next   = 1'b0;
          cal_fail_next = 1'b1;
          state_next    = FAIL;
        end
      end

      ALIGN:
        if (timer >= 8'(ALIGN_CYCLES - 1) && pump_ready) begin
          rst_next   = 1'b0;
          injen_next = 1'b1;
          state_next = WAIT;
        end

      WAIT: ;

      TRACK, LOCKED: begin
        // trim votes, a majority of early moves the settled error later
        // The loop takes several cycles to follow a trim step, so the samples
        // just after one still show the old code and would vote it back.
        if (auto_trim && sample && blank_count != '0)
          blank_count_next = blank_count - 1'b1;
        else if (auto_trim && sample) begin
          vote_count_next  = vote_count + 1'b1;
          early_count_next = early_count + 6'(early);
          if (vote_count == 5'(VOTES - 1)) begin
            tally = 7'(early_count) + 7'(early);
            if (tally > 7'(VOTES / 2))
              step = UP;
            else if (tally < 7'(VOTES / 2))
              step = DOWN;
            moved = (step == UP && $signed(trim) != TRIM_MAX)
                 || (step == DOWN && $signed(trim) != TRIM_MIN);
            if (moved) begin
              trim_next        = step == UP ? trim + 1'b1 : trim - 1'b1;
              blank_count_next = 4'(TRIM_BLANK);
            end

            // A reversal, a tie or a step held at an end is a turn, and two turns since
            // the search settle the trim. The loop lags a step by several samples, so
            // near its threshold the code swings over three or four values (down, down,
            // up, up) and would never turn twice in a row.
            if ((!moved || (last_step != NONE && step != last_step)) && turns != 2'd3)
              turns_next = turns + 1'b1;
            if (turns_next >= 2'd2)
              settled_next = 1'b1;
            if (moved)
              last_step_next = step;
            vote_count_next  = '0;
            early_count_next = '0;
          end
        end

        // lock after the trim has settled and LOCK_CYCLES quiet samples
        if (sample)
          quiet_count_next = wide ? '0
                           : quiet_count == 4'hf ? quiet_count : quiet_count + 1'b1;
        if (!trim_ready || (moved && !lock))
          quiet_count_next = '0;

        if (state == TRACK) begin
          if (trim_ready && quiet_count_next >= 4'(LOCK_CYCLES)) begin
            lock_next  = 1'b1;
            state_next = LOCKED;
          end
        end else begin
          if (sample)
            wide_count_next = wide ? wide_count + 1'b1 : '0;
          if (wide_count_next >= 3'(LOL_CYCLES)) begin
            lock_next        = 1'b0;
            lol_event_next   = ~lol_event;
            wide_count_next  = '0;
            quiet_count_next = '0;
            state_next       = TRACK;
          end
        end

        // lost reference, relock from the kept codes once it returns
        if (lost) begin
          lock_next       = 1'b0;
          arm_next        = 1'b0;
          injen_next      = 1'b0;
          rst_next        = 1'b1;
          preset_next     = 1'b1;
          pump_count_next = '0;
          timer_next      = '0;
          state_next      = PRESET;
        end
      end

      default: ;
    endcase

    // a release with the pump ready starts track on the next falling edge
    if ((state_next == WAIT) && pump_ready && !lost) begin
      arm_next         = 1'b1;
      preset_next      = 1'b0;
      quiet_count_next = '0;
      wide_count_next  = '0;
      vote_count_next  = '0;
      early_count_next = '0;
      blank_count_next = '0;
      state_next       = TRACK;
    end

    if (restart) begin
      window_next = 1'b0;
      lock_next   = 1'b0;
      arm_next    = 1'b0;
      injen_next  = 1'b0;
      rst_next    = 1'b1;
      preset_next = 1'b1;
      timer_next  = '0;
      state_next  = PRESET;
    end

    if (!auto_trim) begin
      trim_next    = trim_code;
      settled_next = 1'b0;
    end else if (!auto_trim_last) begin
      settled_next   = 1'b0;
      turns_next     = '0;
      last_step_next = NONE;
    end
  end

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      state        <= IDLE;
      phase        <= SETTLE;
      timer        <= '0;
      bit_index    <= '0;
      result       <= '0;
      trial        <= '0;
      trial_count  <= '0;
      count_window <= 1'b0;
      rst          <= 1'b0;
      injen        <= 1'b0;
      preset       <= 1'b0;
      arm          <= 1'b0;
      lock         <= 1'b0;
      track_seen   <= 1'b0;
      pump_count   <= '0;
      vote_count   <= '0;
      early_count  <= '0;
      blank_count  <= '0;
      quiet_count  <= '0;
      wide_count   <= '0;
      last_step    <= NONE;
      turns        <= '0;
      searching    <= 1'b0;
    end else begin
      state        <= state_next;
      phase        <= phase_next;
      timer        <= timer_next;
      bit_index    <= bit_index_next;
      result       <= result_next;
      trial        <= trial_next;
      trial_count  <= trial_count_next;
      count_window <= window_next;
      rst          <= rst_next;
      injen        <= injen_next;
      preset       <= preset_next;
      arm          <= arm_next;
      lock         <= lock_next;
      track_seen   <= track;
      pump_count   <= pump_count_next;
      vote_count   <= vote_count_next;
      early_count  <= early_count_next;
      blank_count  <= blank_count_next;
      quiet_count  <= quiet_count_next;
      wide_count   <= wide_count_next;
      last_step    <= last_step_next;
      turns        <= turns_next;
      searching    <= state_next == SEARCH || state_next == PICK;
    end

  // track rises half a reference period after the release, so the first
  // reference edge the detector sees meets the first select window
  always_ff @(negedge clk or negedge run_n)
    if (!run_n)
      track <= 1'b0;
    else
      track <= arm;

  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      band           <= 4'd8;
      trim           <= '0;
      nsel           <= 3'd4;
      band_valid     <= 1'b0;
      settled        <= 1'b0;
      cal_fail       <= 1'b0;
      lol_event      <= 1'b0;
      done_last      <= 1'b0;
      auto_trim_last <= 1'b0;
      beat           <= '0;
    end else begin
      band           <= band_next;
      trim           <= trim_next;
      nsel           <= nsel_next;
      band_valid     <= band_valid_next;
      settled        <= settled_next;
      cal_fail       <= cal_fail_next;
      lol_event      <= lol_event_next;
      done_last      <= count_done;
      auto_trim_last <= auto_trim;
      beat           <= beat + 1'b1;
    end

  assign state_code = state;
  assign heartbeat  = beat[3];

endmodule
