// Sequencer

`timescale 1ps/1ps

module sequencer #(
  parameter int WAKE_FAST        = 2,
  parameter int MOVE_FAST        = 8,
  parameter int REFRESH_RUN      = 20,
  parameter int REFRESH_LIMIT    = 64,
  parameter int ACQ_TIMEOUT      = 240,
  parameter int LOCK_TIMEOUT     = 64,
  parameter logic [3:0] CAL_GEAR   = 4'd4,
  parameter logic [3:0] SHORT_GEAR = 4'd3,
  parameter logic [3:0] REFRESH_GEAR = 4'd3
) (
  input  logic        refc,
  input  logic        rst_n,

  input  logic [3:0]  ratio,
  input  logic        standby,
  input  logic        refresh_due,
  output logic        parked,
  output logic        dozing,

  input  logic        enable,
  input  logic        start_cal,
  input  logic        ftl_enable,
  input  logic        align_enable,
  input  logic        inj_enable,
  input  logic [3:0]  strength,
  input  logic        override,
  input  logic [3:0]  override_band,
  input  logic [5:0]  override_fine,

  input  logic        locked,
  input  logic        locking,
  input  logic        steady,
  input  logic        lost,
  output logic        detect,
  output logic        warm,

  output logic        bs_abort,
  output logic        bs_start_full,
  output logic        bs_start_fine,
  output logic [3:0]  bs_ratio,
  output logic [3:0]  bs_band_in,
  output logic        bs_hint_valid,
  output logic [3:0]  bs_hint_band,
  output logic        bs_reuse_valid,
  output logic [13:0] bs_hint_step_up,
  output logic [13:0] bs_hint_step_down,
  output logic        scale_start,
  output logic [12:0] scale_value,
  output logic [12:0] scale_to,
  output logic [12:0] scale_from,
  input  logic        scale_done,
  input  logic [14:0] scale_result,
  input  logic        bs_active,
  input  logic [3:0]  bs_band,
  input  logic [5:0]  bs_fine,
  input  logic        bs_fast,
  input  logic        bs_done,
  input  logic        bs_ok,
  input  logic [13:0] bs_word,
  input  logic [13:0] bs_step_up,
  input  logic [13:0] bs_step_down,
  input  logic [13:0] bs_park_word,
  input  logic        bs_park_oe,

  output logic        meas_start,
  input  logic        meas_busy,

  input  logic [13:0] word,
  input  logic [3:0]  gear,
  input  logic        balanced,
  input  logic        mixed,
  output logic        ftl_run,
  output logic        ftl_load,
  output logic [13:0] ftl_load_word,
  output logic [3:0]  ftl_load_gear,

  input  logic [4:0]  dly,
  input  logic        align_tracking,
  input  logic        align_stopped,
  output logic        align_run,
  output logic        align_load,
  output logic [4:0]  align_load_dly,
  output logic        align_acquire,
  output logic [1:0]  align_load_gear,

  output logic        table_write,
  output logic [2:0]  table_write_entry,
  output logic        table_write_failed,
  output logic        table_write_park_oe,
  output logic [3:0]  table_write_band,
  output logic [13:0] table_write_word,
  output logic [4:0]  table_write_dly,
  output logic [13:0] table_write_step_up,
  output logic [13:0] table_write_step_down,
  output logic [2:0]  table_entry,
  input  logic        entry_failed,
  input  logic        entry_park_oe,
  input  logic [3:0]  entry_band,
  input  logic [13:0] entry_word,
  input  logic [4:0]  entry_dly,
  input  logic [13:0] entry_step_up,
  input  logic [13:0] entry_step_down,
  input  logic        present_failed,
  input  logic [13:0] present_word,
  input  logic [3:0]  present_band,
  input  logic [13:0] present_step_up,
  input  logic [13:0] present_step_down,
  output logic [2:0]  present_entry,

  output logic [3:0]  band,
  output logic        fine_hold,
  output logic [5:0]  fine_code,
  output logic        fast,
  output logic        low,
  output logic [3:0]  str,
  output logic        go,
  output logic        oe,
  output logic [2:0]  div_p,
  output logic        lock,
  output logic        lock_lost,
  output logic        cal_done,
  output logic        cal_failed,
  output logic        ratio_error,
  output logic [2:0]  state_code
);

  typedef enum logic [3:0] {
    IDLE, CAL_START, CAL_SEARCH, CAL_ACQ, MOVE, ACQ_SHORT, TRACK, STANDBY,
    REFRESH, RECOVER_FINE, RECOVER_BAND, RECOVER_ACQ, PARK, OVERRIDE
  } state_t;

  typedef enum logic [3:0] {
    LOAD_NONE, LOAD_FRESH, LOAD_DRIFT, LOAD_STEP_UP, LOAD_STEP_DOWN, LOAD_SEARCH, LOAD_PARK, LOAD_FIXED
  } load_t;

  localparam logic [13:0] WORD_MAX     = 14'h3fff;
  localparam logic [13:0] SLOW_MARGIN  = 14'd256;
  localparam logic [5:0]  STEP_HIGH    = 6'd59;
  localparam logic [5:0]  STEP_LOW     = 6'd4;

  state_t state;
  state_t resume;
  load_t  load_kind;
  logic   move_stop;
  logic   move_start;
  logic   move_low;
  logic [1:0] move_step;
  logic   restarting;
  logic [3:0] fast_left;
  logic   hold_tail;
  logic   kept;
  logic [8:0] timer;
  logic   search_full;
  logic   searching;
  logic   cal_running;

  logic [3:0] ratio_held;
  logic [2:0] requested;
  logic [2:0] cal_entry;
  logic signed [16:0] carry;

  logic [3:0]  park_band;
  logic [13:0] park_word;
  logic        park_oe;
  logic [13:0] found_step_up;
  logic [13:0] found_step_down;

  logic signed [18:0] drift;
  logic signed [18:0] moved;
  logic [14:0] drift_size;
  logic        drift_down;
  logic signed [18:0] drift_magnitude;
  logic        scale_begin;
  logic [2:0]  scale_stage;
  logic        scale_ready;
  logic        scale_down;
  logic        scale_plain;
  logic [13:0] step_to;
  logic [13:0] step_from;
  logic        unscaled;
  logic [16:0] scaled;
  logic [13:0] held_word;
  logic [6:0]  rounded;
  logic [5:0]  rounded_code;
  logic [13:0] step_for_up;
  logic [13:0] step_for_down;
  logic signed [14:0] drift_base;
  logic signed [18:0] drift_held;
  logic [14:0] drift_size_held;
  logic [13:0] step_to_held;
  logic [13:0] step_from_held;
  logic signed [18:0] moved_held;
  logic signed [15:0] entry_down_margin;
  logic [14:0] entry_up_margin;
  logic [13:0] step_for_up_held;
  logic [13:0] step_for_down_held;
  logic        settled;

  logic [3:0] op_band;
  logic       op_hold;
  logic [5:0] op_fine;
  logic       op_fast;
  logic       go_next;
  logic       go_hold_n;
  logic       calibrate_now;
  logic       disable_now;
  logic       override_now;
  logic       park_recovery;
  logic       sequence_now;
  logic       wake_now;

  // sample the requested ratio
  // Values below 8 are ignored, so the present ratio stays and the sticky
  // error bit is raised.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      ratio_held  <= 4'd8;
      requested   <= 3'd0;
      ratio_error <= 1'b0;
    end else begin
      ratio_held  <= ratio;
      ratio_error <= !ratio_held[3];
      if (ratio_held[3])
        requested <= ratio_held[2:0];
    end
  end

  // round the word for a held code
  assign held_word    = ftl_load ? ftl_load_word : word;
  assign rounded      = {1'b0, held_word[13:8]} + {6'd0, held_word[7]};
  assign rounded_code = rounded[6] ? 6'd63 : rounded[5:0];

  // carry the drift since calibration into the new entry's codes
  // A fine code is nearly but not exactly the same share of f in every band,
  // so the drift is scaled by the ratio of the two entries' band steps in
  // their own codes.
  function automatic logic [13:0] band_step(input logic [13:0] up, input logic [13:0] down);
    logic [14:0] total;
    total = {1'b0, up} + {1'b0, down};
    if (up == 14'd0)
      return down;
    else if (down == 14'd0)
      return up;
    else
      return total[14:1];
  endfunction

  assign drift      = $signed({{4{drift_base[14]}}, drift_base}) + $signed({{2{carry[16]}}, carry});
  assign drift_down = drift_held < 0;
  assign drift_magnitude = (drift_held ^ {19{drift_down}}) + 19'(drift_down);
  assign drift_size = drift_magnitude > 19'sd32767 ? 15'h7fff : drift_magnitude[14:0];

  // scale on the band search's divider, in 1/64 code
  // A step of zero, or a ratio of two or more, leaves the drift unscaled.
  assign step_to     = band_step(entry_step_up, entry_step_down);
  assign step_from   = band_step(present_step_up, present_step_down);
  assign scale_plain = step_from_held == 14'd0 || {1'b0, step_to_held} >= {step_from_held, 1'b0};
  assign scale_start = scale_stage[1] && !scale_plain && state == MOVE;
  assign scale_value = drift_size_held[14:2];
  assign scale_to    = step_to_held[13:1];
  assign scale_from  = step_from_held[13:1];

  assign scaled = unscaled ? {2'd0, drift_size_held} : {scale_result, 2'd0};
  assign moved = $signed({5'd0, entry_word}) + ($signed({2'd0, scaled} ^ {19{scale_down}}) + 19'(scale_down));

  // stage the drift and the loaded words
  // Each stage holds one carry chain of 19 bits or less, because the drift,
  // its scaling and the loaded word in one cycle took 42 ns at the slow
  // corner before placement. The scaling starts two cycles after the drift
  // is taken and latches its operands a cycle later still, and every other
  // register here follows inputs that hold still through a move.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      scale_stage        <= 3'd0;
      drift_base         <= '0;
      drift_held         <= '0;
      drift_size_held    <= 15'd0;
      step_to_held       <= 14'd0;
      step_from_held     <= 14'd0;
      scale_down         <= 1'b0;
      unscaled           <= 1'b0;
      moved_held         <= '0;
      entry_down_margin  <= '0;
      entry_up_margin    <= 15'd0;
      step_for_up_held   <= 14'd0;
      step_for_down_held <= 14'd0;
    end else begin
      scale_stage <= state == MOVE ? {scale_stage[1:0], scale_begin} : 3'd0;
      if (scale_begin) begin
        drift_base     <= $signed({1'b0, word}) - $signed({1'b0, present_word});
        step_to_held   <= step_to;
        step_from_held <= step_from;
      end
      if (scale_stage[0])
        drift_held <= drift;
      if (scale_stage[1]) begin
        drift_size_held <= drift_size;
        scale_down      <= drift_down;
        unscaled        <= scale_plain;
      end
      moved_held         <= moved;
      entry_down_margin  <= $signed({2'd0, entry_step_down}) - $signed({2'd0, SLOW_MARGIN});
      entry_up_margin    <= {1'b0, entry_step_up} + {1'b0, SLOW_MARGIN};
      step_for_up_held   <= step_for_up;
      step_for_down_held <= step_for_down;
    end
  end

  // choose the measured step of the band crossed
  assign step_for_up   = (band == present_band - 4'd1) ? present_step_down : present_step_up;
  assign step_for_down = (band == present_band + 4'd1) ? present_step_up : present_step_down;

  assign settled  = locked && gear == 4'd0 && (align_tracking || !align_run);
  assign warm     = kept;
  assign parked   = state == STANDBY;

  // let the clock stop once parked and settled on the requested ratio
  assign dozing   = state == STANDBY && timer >= 9'd4 && ratio == ratio_held
                    && (!ratio_held[3] || ratio_held[2:0] == requested) && ratio_error == !ratio_held[3];
  assign detect   = go && (state == CAL_ACQ || state == ACQ_SHORT || state == TRACK || state == RECOVER_ACQ
                           || state == REFRESH);

  assign bs_ratio   = cal_running ? {1'b1, cal_entry} : {1'b1, present_entry};
  assign bs_band_in    = band;
  assign bs_hint_valid     = !(cal_running && cal_entry == 3'd0);
  assign bs_reuse_valid    = cal_running && cal_entry != 3'd0;
  assign bs_hint_step_up   = found_step_up;
  assign bs_hint_step_down = found_step_down;
  assign bs_hint_band  = op_band;
  assign table_entry = requested;

  // read the state for STATUS
  always_comb begin
    case (state)
      IDLE:                              state_code = 3'd0;
      CAL_START, CAL_SEARCH, CAL_ACQ:    state_code = 3'd1;
      MOVE, ACQ_SHORT:                   state_code = cal_running ? 3'd1 : 3'd2;
      TRACK:                             state_code = 3'd3;
      STANDBY, REFRESH:                  state_code = 3'd4;
      RECOVER_FINE, RECOVER_BAND,
      RECOVER_ACQ:                       state_code = 3'd5;
      PARK:                              state_code = 3'd6;
      default:                           state_code = 3'd7;
    endcase
  end

  // hand the codes to the band search while it runs
  always_comb begin
    if (searching && bs_active) begin
      band      = bs_band;
      fine_hold = 1'b1;
      fine_code = bs_fine;
      fast      = bs_fast;
    end else begin
      band      = op_band;
      fine_hold = op_hold;
      fine_code = op_fine;
      fast      = op_fast;
    end
  end

  // decide which branch of the sequence this edge takes
  assign calibrate_now = start_cal && enable;
  assign disable_now   = !enable && state != IDLE && !(state == MOVE && resume == IDLE);
  assign override_now  = override && !cal_running && state != OVERRIDE && !(state == MOVE && resume == OVERRIDE);
  assign park_recovery = standby && (state == RECOVER_FINE || state == RECOVER_BAND || state == RECOVER_ACQ);
  assign sequence_now  = !calibrate_now && !disable_now && !override_now && !park_recovery;

  // wake on the present entry
  assign wake_now = sequence_now && state == STANDBY && !standby && requested == present_entry && !present_failed;

  // drop go a cycle after reset drops oe
  // The go flop has no asynchronous reset. It holds through the first edge
  // in reset and drops on the second, so the output buffer has a whole
  // reference cycle to hold clk_out low before the ring stops. A wake raises
  // go on the edge that first sees the request fall, together with fast, so
  // the chain releases run on the next edge.
  always_ff @(posedge refc) begin
    go_hold_n <= rst_n;
    go        <= go_hold_n && (rst_n ? go_next || wake_now : go);
  end

  // start a move: stop the ring, load codes, restart it
  task automatic begin_move(input state_t target, input load_t kind, input logic stop, input logic start,
                            input logic to_low);
    state       <= MOVE;
    resume      <= target;
    load_kind   <= kind;
    move_stop   <= stop;
    move_start  <= start;
    move_low    <= to_low;
    move_step   <= stop ? 2'd0 : 2'd1;
    restarting  <= 1'b0;
    ftl_run     <= 1'b0;
    align_run   <= 1'b0;
    scale_begin <= kind == LOAD_DRIFT;
    scale_ready <= 1'b0;
    kept        <= 1'b0;
    if (stop) begin
      oe      <= 1'b0;
      lock    <= 1'b0;
      go_next <= 1'b0;
    end
  endtask

  // restart the stopped ring on the codes it holds
  // fast and the full bias come on at once, and the modulator gives the
  // rounded word until a cycle after fast ends. After a move go is armed so
  // that the chain releases run on the edge where fast ends. A wake raises
  // go with fast instead, so run is released a cycle into its two fast
  // cycles.
  task automatic begin_restart(input state_t target, input logic short_fast);
    state      <= MOVE;
    resume     <= target;
    restarting <= 1'b1;
    low        <= 1'b0;
    op_fast    <= 1'b1;
    fast_left  <= short_fast ? 4'(WAKE_FAST - 1) : 4'(MOVE_FAST - 1);
    if ((short_fast ? WAKE_FAST : MOVE_FAST) <= 2)
      go_next <= 1'b1;
    if (!(target == PARK || target == OVERRIDE || target == CAL_SEARCH)) begin
      op_hold <= 1'b1;
      op_fine <= rounded_code;
    end
  endtask

  // load the codes of a move
  task automatic load_codes();
    case (load_kind)
      LOAD_FRESH, LOAD_DRIFT: begin
        present_entry <= requested;
        div_p         <= requested;
        if (entry_failed) begin
          park_band <= entry_band;
          park_word <= entry_word;
          park_oe   <= entry_park_oe;
          op_band   <= entry_band;
          op_fine   <= entry_word[13:8];
          op_hold   <= 1'b1;
          str       <= 4'd0;
          if (resume != STANDBY)
            resume <= PARK;
        end else begin
          op_band        <= entry_band;
          op_hold        <= 1'b0;
          ftl_load       <= 1'b1;
          ftl_load_gear  <= SHORT_GEAR;
          align_load     <= 1'b1;
          align_load_dly <= entry_dly;
          align_acquire  <= 1'b0;
          carry          <= '0;
          ftl_load_word  <= entry_word;
          if (load_kind == LOAD_DRIFT) begin
            if (moved_held < 0 && entry_band != 4'd0) begin
              op_band <= entry_band - 4'd1;
              carry   <= -$signed({3'd0, entry_step_down});
              ftl_load_word <= clamp_word(moved_held + $signed({{3{entry_down_margin[15]}}, entry_down_margin}));
            end else if (moved_held > $signed({5'd0, WORD_MAX}) && entry_band != 4'd15) begin
              op_band <= entry_band + 4'd1;
              carry   <= $signed({3'd0, entry_step_up});
              ftl_load_word <= clamp_word(moved_held - $signed({4'd0, entry_up_margin}));
            end else begin
              ftl_load_word <= clamp_word(moved_held);
            end
          end
        end
      end
      LOAD_STEP_UP: begin
        op_band       <= band + 4'd1;
        carry         <= carry + $signed({3'd0, step_for_up_held});
        ftl_load      <= 1'b1;
        ftl_load_gear <= SHORT_GEAR;
        ftl_load_word <= clamp_word($signed({5'd0, word}) - $signed({5'd0, step_for_up_held})
                                    - $signed({5'd0, SLOW_MARGIN}));
      end
      LOAD_STEP_DOWN: begin
        op_band       <= band - 4'd1;
        carry         <= carry - $signed({3'd0, step_for_down_held});
        ftl_load      <= 1'b1;
        ftl_load_gear <= SHORT_GEAR;
        ftl_load_word <= clamp_word($signed({5'd0, word}) + $signed({5'd0, step_for_down_held})
                                    - $signed({5'd0, SLOW_MARGIN}));
      end
      LOAD_SEARCH: begin
        op_band       <= bs_band;
        op_hold       <= 1'b0;
        ftl_load      <= 1'b1;
        ftl_load_gear <= CAL_GEAR;
        if (search_full) begin
          align_load      <= 1'b1;
          align_acquire   <= 1'b1;
          if (cal_running && cal_entry == 3'd0) begin
            align_load_dly  <= 5'd16;
            align_load_gear <= 2'd2;
          end else begin
            align_load_dly  <= dly;
            align_load_gear <= 2'd1;
          end
        end
      end
      LOAD_PARK: begin
        op_band <= park_band;
        op_fine <= park_word[13:8];
        op_hold <= 1'b1;
        str     <= 4'd0;
      end
      LOAD_FIXED: begin
        op_band <= override_band;
        op_fine <= override_fine;
        op_hold <= 1'b1;
        str     <= 4'd0;
      end
      default: ;
    endcase
  endtask

  // finish a move in its target state
  // The held code is let go a cycle later, unless the target holds codes.
  task automatic finish_move();
    state       <= resume;
    timer       <= 9'd0;
    restarting  <= 1'b0;
    hold_tail   <= !(resume == PARK || resume == OVERRIDE || resume == CAL_SEARCH || resume == STANDBY
                     || resume == IDLE);
    case (resume)
      ACQ_SHORT: begin
        ftl_run <= 1'b1;
        str     <= inj_enable ? strength : 4'd0;
      end
      CAL_ACQ: begin
        ftl_run   <= 1'b1;
        align_run <= 1'b1;
        str       <= inj_enable ? strength : 4'd0;
      end
      RECOVER_ACQ: begin
        ftl_run   <= 1'b1;
        align_run <= align_enable;
        str       <= inj_enable ? strength : 4'd0;
      end
      TRACK: enter_track();
      REFRESH: begin
        ftl_run <= ftl_enable;
        str     <= inj_enable ? strength : 4'd0;
      end
      PARK: oe <= park_oe;
      default: ;
    endcase
  endtask

  // step through a move
  // oe drops first and go one cycle later, so the output buffer ends its
  // pulse before the ring stops. The codes load a cycle later still, once a
  // table write of the cycle before has landed and a drift has been scaled.
  // New codes get fast for MOVE_FAST cycles, the bias settling time.
  task automatic run_move();
    if (restarting) begin
      fast_left <= fast_left - 4'd1;
      if (fast_left == 4'd2)
        go_next <= 1'b1;
      if (fast_left == 4'd0) begin
        op_fast <= 1'b0;
        finish_move();
      end
    end else begin
      case (move_step)
        2'd0: move_step <= 2'd1;
        2'd1: begin
          if (load_kind != LOAD_DRIFT || scale_ready) begin
            load_codes();
            move_step <= 2'd2;
          end
        end
        default: begin
          if (move_low) begin
            low     <= 1'b1;
            op_hold <= 1'b1;
            op_fine <= rounded_code;
          end
          if (!move_start)
            finish_move();
          else
            begin_restart(resume, 1'b0);
        end
      endcase
    end
  endtask

  // raise oe and track
  task automatic enter_track();
    state       <= TRACK;
    oe          <= 1'b1;
    timer       <= 9'd0;
    ftl_run     <= ftl_enable;
    align_run   <= align_enable;
    str         <= inj_enable ? strength : 4'd0;
  endtask

  // keep what a band search found
  task automatic accept_search();
    found_step_up   <= bs_step_up;
    found_step_down <= bs_step_down;
    park_band       <= bs_band;
    park_word       <= bs_park_word;
    park_oe         <= bs_park_oe;
    op_band         <= bs_band;
    ftl_load_word   <= bs_word;
  endtask

  // store a calibrated entry
  // A calibrated entry never parks, so its park_oe bit is free and holds
  // the trim's range instead: low when the alignment ended on an end stop.
  task automatic store_entry(input logic [2:0] entry);
    table_write           <= 1'b1;
    table_write_entry     <= entry;
    table_write_failed    <= 1'b0;
    table_write_park_oe   <= !align_stopped;
    table_write_band      <= band;
    table_write_word      <= word;
    table_write_dly       <= dly;
    table_write_step_up   <= found_step_up;
    table_write_step_down <= found_step_down;
  endtask

  // store an entry that parks
  task automatic store_failed(input logic [2:0] entry, input logic [3:0] failed_band,
                              input logic [13:0] failed_word, input logic failed_oe);
    table_write           <= 1'b1;
    table_write_entry     <= entry;
    table_write_failed    <= 1'b1;
    table_write_park_oe   <= failed_oe;
    table_write_band      <= failed_band;
    table_write_word      <= failed_word;
    table_write_dly       <= 5'd16;
    table_write_step_up   <= 14'd0;
    table_write_step_down <= 14'd0;
    cal_failed            <= 1'b1;
  endtask

  // go on to the next ratio, or load the requested one
  task automatic next_calibration();
    ftl_run   <= 1'b0;
    align_run <= 1'b0;
    str       <= 4'd0;
    if (cal_entry == 3'd7) begin
      cal_running <= 1'b0;
      cal_done    <= 1'b1;
      if (standby)
        begin_move(STANDBY, LOAD_FRESH, 1'b1, 1'b0, 1'b1);
      else
        begin_move(ACQ_SHORT, LOAD_FRESH, 1'b1, 1'b1, 1'b0);
    end else begin
      cal_entry <= cal_entry + 3'd1;
      state     <= CAL_SEARCH;
    end
  endtask

  function automatic logic [13:0] clamp_word(input logic signed [18:0] value);
    if (value < 0)
      return 14'd0;
    else if (value > $signed({5'd0, WORD_MAX}))
      return WORD_MAX;
    else
      return value[13:0];
  endfunction

  // run the sequence
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      resume          <= IDLE;
      load_kind       <= LOAD_NONE;
      move_stop       <= 1'b0;
      move_start      <= 1'b0;
      move_low        <= 1'b0;
      move_step       <= 2'd0;
      restarting      <= 1'b0;
      fast_left       <= 4'd0;
      hold_tail       <= 1'b0;
      kept            <= 1'b0;
      scale_begin     <= 1'b0;
      scale_ready     <= 1'b0;
      timer           <= 9'd0;
      search_full     <= 1'b0;
      searching       <= 1'b0;
      cal_running     <= 1'b0;
      cal_entry       <= 3'd0;
      present_entry   <= 3'd0;
      carry           <= '0;
      park_band       <= 4'd0;
      park_word       <= 14'd0;
      park_oe         <= 1'b0;
      found_step_up   <= 14'd0;
      found_step_down <= 14'd0;
      op_band         <= 4'd0;
      op_hold         <= 1'b1;
      op_fine         <= 6'd32;
      op_fast         <= 1'b0;
      low             <= 1'b1;
      str             <= 4'd0;
      go_next         <= 1'b0;
      oe              <= 1'b0;
      div_p           <= 3'd0;
      lock            <= 1'b0;
      cal_done        <= 1'b0;
      cal_failed      <= 1'b0;
      ftl_run         <= 1'b0;
      ftl_load        <= 1'b0;
      ftl_load_word   <= 14'd0;
      ftl_load_gear   <= 4'd0;
      align_run       <= 1'b0;
      align_load      <= 1'b0;
      align_load_dly  <= 5'd16;
      align_acquire   <= 1'b0;
      align_load_gear <= 2'd0;
      bs_abort        <= 1'b0;
      bs_start_full   <= 1'b0;
      bs_start_fine   <= 1'b0;
      meas_start      <= 1'b0;
      lock_lost       <= 1'b0;
      table_write           <= 1'b0;
      table_write_entry     <= 3'd0;
      table_write_failed    <= 1'b0;
      table_write_park_oe   <= 1'b0;
      table_write_band      <= 4'd0;
      table_write_word      <= 14'd0;
      table_write_dly       <= 5'd16;
      table_write_step_up   <= 14'd0;
      table_write_step_down <= 14'd0;
    end else begin
      ftl_load      <= 1'b0;
      align_load    <= 1'b0;
      bs_abort      <= 1'b0;
      lock_lost     <= 1'b0;
      bs_start_full <= 1'b0;
      bs_start_fine <= 1'b0;
      meas_start    <= 1'b0;
      table_write   <= 1'b0;
      scale_begin   <= 1'b0;
      timer         <= timer + 9'd1;
      lock          <= locking && state == TRACK;
      if (scale_stage[2] && unscaled)
        scale_ready <= 1'b1;
      if (scale_done)
        scale_ready <= 1'b1;
      if (hold_tail) begin
        hold_tail <= 1'b0;
        op_hold   <= 1'b0;
      end
      if (state == TRACK && locked)
        kept <= 1'b0;

      // leave for calibration, disable or override from any state
      // A search under way is abandoned, so its result never lands in the
      // state that follows.
      if (calibrate_now) begin
        bs_abort    <= 1'b1;
        searching   <= 1'b0;
        cal_running <= 1'b1;
        cal_done    <= 1'b0;
        cal_failed  <= 1'b0;
        cal_entry   <= 3'd0;
        state       <= CAL_START;
        oe          <= 1'b0;
        lock        <= 1'b0;
        ftl_run     <= 1'b0;
        align_run   <= 1'b0;
      end else if (disable_now) begin
        bs_abort    <= 1'b1;
        searching   <= 1'b0;
        cal_running <= 1'b0;
        begin_move(IDLE, LOAD_NONE, 1'b1, 1'b0, 1'b1);
      end else if (override_now) begin
        bs_abort  <= 1'b1;
        searching <= 1'b0;
        begin_move(OVERRIDE, LOAD_FIXED, 1'b1, 1'b1, 1'b0);
      end else if (park_recovery) begin
        // park a recovery on the stored entry
        bs_abort  <= 1'b1;
        searching <= 1'b0;
        begin_move(STANDBY, LOAD_FRESH, 1'b1, 1'b0, 1'b1);
      end else begin
        case (state)
          IDLE: begin
            go_next <= 1'b0;
            low     <= 1'b1;
            if (enable && !cal_done) begin
              cal_running <= 1'b1;
              cal_entry   <= 3'd0;
              state       <= CAL_START;
            end else if (enable && !standby) begin
              begin_move(ACQ_SHORT, LOAD_FRESH, 1'b1, 1'b1, 1'b0);
            end
          end

          // start the ring with injection off for the first search
          CAL_START: begin
            str     <= 4'd0;
            op_band <= 4'd8;
            op_fine <= 6'd32;
            op_hold <= 1'b1;
            begin_move(CAL_SEARCH, LOAD_NONE, 1'b1, 1'b1, 1'b0);
          end

          // search the band of one ratio
          CAL_SEARCH: begin
            div_p <= cal_entry;
            str   <= 4'd0;
            if (!searching) begin
              searching     <= 1'b1;
              bs_start_full <= 1'b1;
              timer         <= 9'd0;
            end else if (bs_done) begin
              searching <= 1'b0;
              accept_search();
              if (bs_ok) begin
                search_full <= 1'b1;
                begin_move(CAL_ACQ, LOAD_SEARCH, 1'b1, 1'b1, 1'b0);
              end else begin
                store_failed(cal_entry, bs_band, bs_park_word, bs_park_oe);
                next_calibration();
              end
            end
          end

          // acquire the fine word and the trim, then store them
          CAL_ACQ: begin
            if (settled) begin
              store_entry(cal_entry);
              next_calibration();
            end else if (timer == 9'(ACQ_TIMEOUT)) begin
              store_failed(cal_entry, park_band, park_word, park_oe);
              next_calibration();
            end
          end

          MOVE: run_move();

          // let the FTL acquire with oe low until early balances on exact
          // reads, then raise oe
          ACQ_SHORT: begin
            if (balanced && steady) begin
              enter_track();
            end else if (timer == 9'(ACQ_TIMEOUT)) begin
              ftl_run     <= 1'b0;
              align_run   <= 1'b0;
              str         <= 4'd0;
              search_full <= 1'b0;
              state       <= RECOVER_FINE;
            end
          end

          TRACK: begin
            ftl_run   <= ftl_enable;
            align_run <= align_enable;
            str       <= inj_enable ? strength : 4'd0;
            // time the lock from the last locked cycle
            // A short-count lock that slips drops locked without a loss, so
            // the full count then gets LOCK_TIMEOUT cycles like a first lock.
            if (locked)
              timer <= 9'd0;
            if (lost || (!locked && timer == 9'(LOCK_TIMEOUT))) begin
              kept        <= 1'b0;
              lock_lost   <= 1'b1;
              oe          <= 1'b0;
              lock        <= 1'b0;
              ftl_run     <= 1'b0;
              align_run   <= 1'b0;
              str         <= 4'd0;
              search_full <= 1'b0;
              state       <= RECOVER_FINE;
            end else if (standby) begin
              // keep the codes only if the loop holds lock on both sides
              begin_move(STANDBY, LOAD_NONE, 1'b1, 1'b0, 1'b1);
              kept <= locked && mixed;
            end else if (requested != present_entry) begin
              begin_move(ACQ_SHORT, LOAD_DRIFT, 1'b1, 1'b1, 1'b0);
            end else if (word[13:8] >= STEP_HIGH && band != 4'd15) begin
              begin_move(ACQ_SHORT, LOAD_STEP_UP, 1'b1, 1'b1, 1'b0);
            end else if (word[13:8] <= STEP_LOW && band != 4'd0) begin
              begin_move(ACQ_SHORT, LOAD_STEP_DOWN, 1'b1, 1'b1, 1'b0);
            end
          end

          // wait parked, refreshing the word at each interval
          // A wake on the same entry restarts on the first edge that sees
          // the resampled request, the second after the pin, so run is
          // released on the third and kept codes relock on the detector's
          // short count by the sixth.
          STANDBY: begin
            if (wake_now) begin
              begin_restart(TRACK, 1'b1);
            end else if (!standby) begin
              if (requested != present_entry)
                begin_move(ACQ_SHORT, LOAD_DRIFT, 1'b0, 1'b1, 1'b0);
              else
                begin_move(PARK, LOAD_PARK, 1'b0, 1'b1, 1'b0);
            end else if (refresh_due && !present_failed) begin
              ftl_load      <= 1'b1;
              ftl_load_word <= word;
              ftl_load_gear <= REFRESH_GEAR;
              begin_restart(REFRESH, 1'b1);
            end
          end

          // touch up the word with oe low
          // The refresh starts at 1/32 code and slews until the early sampler
          // reverses, then halves after each 12 cycles that hold a reversal,
          // while the tracking step alone would follow 20/256 code in 20
          // cycles, less than a ms of drift at 0.05 % a ms. It runs 20 cycles,
          // or on to 64 until the loop is locked with early read both ways,
          // and only then are the codes kept for a short relock at wake.
          REFRESH: begin
            ftl_run <= ftl_enable;
            str     <= inj_enable ? strength : 4'd0;
            if (!standby && locked) begin
              // a wake during the refresh takes the running loop as it is
              enter_track();
            end else if ((timer >= 9'(REFRESH_RUN) && locked && mixed) || timer == 9'(REFRESH_LIMIT)) begin
              begin_move(STANDBY, LOAD_NONE, 1'b1, 1'b0, 1'b1);
              kept <= locked && mixed;
            end
          end

          // rerun the fine search in the present band
          RECOVER_FINE: begin
            if (!searching) begin
              searching     <= 1'b1;
              bs_start_fine <= 1'b1;
            end else if (bs_done) begin
              searching <= 1'b0;
              park_band <= band;
              park_word <= bs_park_word;
              park_oe   <= bs_park_oe;
              if (bs_ok) begin
                ftl_load_word <= bs_word;
                begin_move(RECOVER_ACQ, LOAD_SEARCH, 1'b1, 1'b1, 1'b0);
              end else begin
                state <= RECOVER_BAND;
              end
            end
          end

          // rerun the band search when the fine search fails
          RECOVER_BAND: begin
            str <= 4'd0;
            if (!searching) begin
              searching     <= 1'b1;
              search_full   <= 1'b1;
              bs_start_full <= 1'b1;
            end else if (bs_done) begin
              searching <= 1'b0;
              accept_search();
              if (bs_ok) begin
                begin_move(RECOVER_ACQ, LOAD_SEARCH, 1'b1, 1'b1, 1'b0);
              end else begin
                store_failed(present_entry, bs_band, bs_park_word, bs_park_oe);
                begin_move(PARK, LOAD_PARK, 1'b1, 1'b1, 1'b0);
              end
            end
          end

          // acquire after a search, store a new entry or give up
          RECOVER_ACQ: begin
            align_run <= align_enable;
            if (settled) begin
              if (search_full) begin
                store_entry(present_entry);
                carry <= '0;
              end
              enter_track();
            end else if (timer == 9'(ACQ_TIMEOUT)) begin
              if (search_full) begin
                store_failed(present_entry, park_band, park_word, park_oe);
                begin_move(PARK, LOAD_PARK, 1'b1, 1'b1, 1'b0);
              end else begin
                ftl_run   <= 1'b0;
                align_run <= 1'b0;
                str       <= 4'd0;
                state     <= RECOVER_BAND;
              end
            end
          end

          // hold the park code free-running with injection off
          PARK: begin
            cal_failed <= 1'b1;
            str        <= 4'd0;
            ftl_run    <= 1'b0;
            align_run  <= 1'b0;
            oe         <= park_oe;
            if (standby)
              begin_move(STANDBY, LOAD_NONE, 1'b1, 1'b0, 1'b1);
            else if (requested != present_entry)
              begin_move(ACQ_SHORT, LOAD_FRESH, 1'b1, 1'b1, 1'b0);
          end

          // hold the manual codes and count
          OVERRIDE: begin
            op_band <= override_band;
            op_fine <= override_fine;
            op_hold <= 1'b1;
            if (!meas_busy && !meas_start)
              meas_start <= 1'b1;
            if (!override)
              begin_move(ACQ_SHORT, LOAD_FRESH, 1'b1, 1'b1, 1'b0);
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
