// Logic bench around the analog core model

`timescale 1ps/1ps

module tb_logic;

  localparam real T_REF = 20000.0;

  logic       refc;
  logic       rst_n;
  logic [3:0] ratio;
  logic       standby;
  logic [3:0] cfg_addr;
  logic [7:0] cfg_wdata;
  logic       cfg_write;
  logic [7:0] cfg_rdata;
  logic       lock;
  logic [3:0] band;
  logic [5:0] fine;
  logic       fast, low, go, oe, early, lag, fdiv;
  logic [3:0] str;
  logic [5:0] dly;
  logic [4:0] count;
  logic [2:0] div_p;
  logic       r5, clk_lag, clk_out;

  int failures;
  int printed;
  string case_name;

  molinj_logic dut (
    .refc      (refc),
    .rst_n     (rst_n),
    .ratio     (ratio),
    .standby   (standby),
    .cfg_addr  (cfg_addr),
    .cfg_wdata (cfg_wdata),
    .cfg_write (cfg_write),
    .cfg_rdata (cfg_rdata),
    .lock      (lock),
    .band      (band),
    .fine      (fine),
    .fast      (fast),
    .low       (low),
    .str       (str),
    .dly       (dly),
    .go        (go),
    .oe        (oe),
    .div_p     (div_p),
    .early     (early),
    .lag       (lag),
    .count     (count),
    .fdiv      (fdiv)
  );

  analog_core core (
    .refc    (refc),
    .band    (band),
    .fine    (fine),
    .fast    (fast),
    .low     (low),
    .str     (str),
    .dly     (dly),
    .go      (go),
    .oe      (oe),
    .div_p   (div_p),
    .early   (early),
    .lag     (lag),
    .count   (count),
    .fdiv    (fdiv),
    .r5      (r5),
    .clk_lag (clk_lag),
    .clk_out (clk_out)
  );

  // report a failed check
  task automatic fail(input string text);
    failures++;
    if (printed < 20)
      $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1.0e6, text);
    printed++;
  endtask

  // clk_out pulses and rate as the buffer gates them
  real last_rise, last_fall;
  real rises [64];
  int  run_length;
  int  clock_checks;
  real target;

  initial begin
    last_rise  = -1.0e18;
    last_fall  = -1.0e18;
    run_length = 0;
    clock_checks = 0;
  end

  // Runts are checked on every pulse, periods and rate while lock is low,
  // over windows that start after lock fell.
  real lock_fell, lock_rose;
  initial lock_fell = -1.0e18;
  initial lock_rose = -1.0e18;
  always @(negedge lock) lock_fell = $realtime;
  always @(posedge lock) lock_rose = $realtime;

  always @(posedge clk_out) begin
    target = T_REF / (div_p + 8);
    if ($realtime - last_fall < 0.4 * target)
      fail($sformatf("runt low phase of %0.1f ps", $realtime - last_fall));
    if (!lock && last_rise > lock_fell && $realtime - last_rise < 0.9 * target)
      fail($sformatf("short period of %0.1f ps against %0.1f ps", $realtime - last_rise, target));
    if ($realtime - last_rise < 1.5 * target)
      run_length++;
    else
      run_length = 1;
    if (!lock && run_length > 4 * (div_p + 8)
        && rises[(run_length - 1 - 4 * (div_p + 8)) % 64] > lock_fell
        && $realtime - rises[(run_length - 1 - 4 * (div_p + 8)) % 64] < 4.0 * T_REF * (1.0 - 0.002))
      fail($sformatf("clk_out runs fast: %0d cycles in %0.1f ps", 4 * (div_p + 8),
                     $realtime - rises[(run_length - 1 - 4 * (div_p + 8)) % 64]));
    rises[(run_length - 1) % 64] = $realtime;
    last_rise = $realtime;
    clock_checks++;
  end

  always @(negedge clk_out) begin
    target = T_REF / (div_p + 8);
    if (last_rise > 0.0 && $realtime - last_rise < 0.4 * target)
      fail($sformatf("runt high phase of %0.1f ps", $realtime - last_rise));
    last_fall = $realtime;
  end

  // sequencing rules on every reference cycle
  logic prev_oe, prev_go;
  logic [3:0] prev_band;
  int oe_changes;
  int go_rises;
  initial begin
    prev_oe = 1'b0;
    prev_go = 1'b0;
    prev_band = 4'd0;
    oe_changes = 0;
    go_rises = 0;
  end

  always @(posedge refc) begin
    #100;
    if (rst_n === 1'b1) begin
      if (prev_go && !go && prev_oe)
        fail("go dropped without oe low the cycle before");
      if (oe && !go)
        fail("oe high with the ring stopped");
      if (oe && (dut.state_code == 3'd1 || dut.state_code == 3'd2 || dut.state_code == 3'd5
                 || dut.state_code == 3'd7))
        fail($sformatf("oe high in state %0d", dut.state_code));
      if (band != prev_band && (oe || prev_oe))
        fail($sformatf("band stepped from %0d to %0d with oe high", prev_band, band));
    end
    if (oe != prev_oe)
      oe_changes++;
    if (go && !prev_go)
      go_rises++;
    prev_oe   = oe;
    prev_go   = go;
    prev_band = band;
  end

  // the modulator's code from the rise of fast to a cycle after its fall
  // A restart into the loops must give the rounded word, so the bypassed
  // fine filter holds no single dithered code when fast falls.
  bit holding;
  int restarts_held;
  logic [5:0] held_code;
  initial begin
    holding = 1'b0;
    restarts_held = 0;
  end

  function automatic logic [5:0] rounded_word(input logic [13:0] value);
    return (value >= 14'h3f80) ? 6'd63 : 6'((value + 14'd128) >> 8);
  endfunction

  always @(posedge refc) begin
    #100;
    if (rst_n !== 1'b1 || (dut.control.searching && dut.bs_active)) begin
      holding = 1'b0;
    end else if (!holding && fast) begin
      holding   = 1'b1;
      held_code = fine;
      restarts_held++;
      if ((dut.control.resume == dut.control.TRACK || dut.control.resume == dut.control.ACQ_SHORT
           || dut.control.resume == dut.control.REFRESH || dut.control.resume == dut.control.CAL_ACQ
           || dut.control.resume == dut.control.RECOVER_ACQ) && fine != rounded_word(dut.word))
        fail($sformatf("fine %0d at the rise of fast, not the rounded word %0.3f", fine, dut.word / 256.0));
    end else if (holding) begin
      if (fine != held_code)
        fail($sformatf("fine moved from %0d to %0d with fast high or a cycle after its fall", held_code, fine));
      if (!fast)
        holding = 1'b0;
    end
  end

  // the word a ratio change must load: the stored word and the drift since
  // calibration, scaled by the ratio of the two entries' band steps
  int scalings;
  real scaled_word;
  initial scalings = 0;
  always @(posedge refc) begin
    #50;
    if (dut.control.scale_begin) begin
      real drift_codes;
      scalings++;
      drift_codes = (real'(dut.control.word) - real'(dut.present_word) + real'(dut.control.carry)) / 256.0;
      if (dut.control.step_from != 0 && dut.control.step_to < 2 * dut.control.step_from)
        drift_codes = drift_codes * dut.control.step_to / dut.control.step_from;
      scaled_word = dut.entry_word / 256.0 + drift_codes;
    end
  end

  // clock edges let through the gates
  // The core's clock may run for a few cycles after each entry to standby,
  // for each refresh and for the wake, and each table entry's clock only on
  // a write to it.
  int table_clocks [8];
  int table_writes [8];
  int parked_edges, parked_core_edges, parkings, ratio_moves;
  initial ratio_moves = 0;
  always @(ratio) if (dut.parked) ratio_moves += 4;
  initial begin
    parked_edges = 0;
    parked_core_edges = 0;
    parkings = 0;
    for (int entry = 0; entry < 8; entry++) begin
      table_clocks[entry] = 0;
      table_writes[entry] = 0;
    end
  end

  for (genvar entry = 0; entry < 8; entry++) begin : table_clock
    always @(posedge dut.entries.slot[entry].clock)
      table_clocks[entry]++;
  end

  always @(posedge refc) begin
    if (dut.table_write && rst_n === 1'b1)
      table_writes[dut.table_write_entry]++;
    if (dut.parked)
      parked_edges++;
  end

  always @(posedge dut.core_clock)
    if (dut.parked)
      parked_core_edges++;

  int parked_timer_edges, parked_register_edges;
  initial begin
    parked_timer_edges = 0;
    parked_register_edges = 0;
  end
  always @(posedge dut.standby_control.timer_clock)
    if (dut.parked)
      parked_timer_edges++;
  always @(posedge dut.registers.write_clock)
    if (dut.parked)
      parked_register_edges++;

  always @(posedge dut.parked)
    parkings++;

  task automatic check_gating();
    $display("%s: core clock ran %0d of %0d edges parked, over %0d parkings and refreshes", case_name,
             parked_core_edges, parked_edges, parkings);
    $display("%s: parked, the refresh timer's clock ran %0d edges and the registers' %0d", case_name,
             parked_timer_edges, parked_register_edges);
    if (parked_timer_edges > parked_edges / 16 + parkings + 1)
      fail($sformatf("refresh timer clocked %0d times in %0d parked edges", parked_timer_edges, parked_edges));
    if (parked_core_edges > 10 * parkings + ratio_moves)
      fail($sformatf("core clock ran %0d edges parked over %0d parkings", parked_core_edges, parkings));
    for (int entry = 0; entry < 8; entry++)
      if (table_clocks[entry] != table_writes[entry])
        fail($sformatf("table entry %0d clocked %0d times for %0d writes", entry, table_clocks[entry],
                       table_writes[entry]));
  endtask

  // clk_lag against the lag sampler's instant over the last 16 cycles, kept
  // for each entry as the calibration stores it
  real lag_offsets [16];
  real stored_offset [8];
  real stored_tau [8];
  int lag_index;
  initial begin
    lag_index = 0;
    for (int entry = 0; entry < 8; entry++)
      stored_offset[entry] = 1.0e9;
  end

  function automatic real lag_offset();
    real wrapped;
    wrapped = core.t_last_rise + 150.0 - ($realtime - 1.0 + 300.0 - 20000.0);
    return wrapped - core.period * $floor(wrapped / core.period + 0.5);
  endfunction

  always @(posedge refc) begin
    #1;
    lag_offsets[lag_index % 16] = lag_offset();
    lag_index++;
    if (dut.table_write && !dut.table_write_failed) begin
      real sum;
      sum = 0.0;
      for (int index = 0; index < 16; index++)
        sum += lag_offsets[index];
      stored_offset[dut.table_write_entry] = sum / 16.0;
      stored_tau[dut.table_write_entry] = core.tau;
    end
  end

  // bench steps
  task automatic cycles(input int number);
    repeat (number) @(posedge refc);
  endtask

  task automatic reset_logic();
    rst_n     = 1'b0;
    cfg_write = 1'b0;
    cfg_addr  = 4'd0;
    cfg_wdata = 8'd0;
    cycles(4);
    #3000;
    rst_n = 1'b1;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge refc);
    cfg_addr  = address;
    cfg_wdata = value;
    cfg_write = 1'b1;
    @(negedge refc);
    cfg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge refc);
    cfg_addr = address;
    @(posedge refc);
    #1000;
    value = cfg_rdata;
  endtask

  task automatic wait_calibrated(input real limit_us);
    real start;
    start = $realtime;
    while (!dut.cal_done && $realtime - start < limit_us * 1.0e6)
      cycles(1);
    if (!dut.cal_done)
      fail($sformatf("calibration not done after %0.1f us", limit_us));
    else
      $display("%s: calibration done in %0.2f us", case_name, ($realtime - start) / 1.0e6);
  endtask

  task automatic wait_lock(input int limit, output int taken);
    taken = 0;
    while (!lock && taken < limit) begin
      cycles(1);
      taken++;
    end
    if (!lock)
      fail($sformatf("no lock within %0d cycles", limit));
  endtask

  // measured band steps against the model's, in fine codes
  task automatic check_steps(input int n, input int band_code, input real up, input real down);
    real span, true_up, true_down;
    span = $ln(core.f_high[band_code] / core.f_low[band_code]);
    if (band_code < 15) begin
      true_up = 63.0 * $ln(core.f_low[band_code + 1] / core.f_low[band_code]) / span;
      if (up - true_up > 1.0 || up - true_up < -1.0)
        fail($sformatf("N = %0d step up %0.2f codes against %0.2f", n, up, true_up));
    end
    if (band_code > 0) begin
      true_down = 63.0 * $ln(core.f_high[band_code] / core.f_high[band_code - 1]) / span;
      if (down - true_down > 1.0 || down - true_down < -1.0)
        fail($sformatf("N = %0d step down %0.2f codes against %0.2f", n, down, true_down));
    end
  endtask

  // stored entries against the model
  task automatic check_table();
    logic [7:0] value;
    for (int entry = 0; entry < 8; entry++) begin
      real f_stored, error_pct;
      int n;
      n = entry + 8;
      if (dut.entries.failed[entry]) begin
        fail($sformatf("entry N = %0d failed", n));
        continue;
      end
      f_stored  = core.code_mhz(dut.entries.band[entry], dut.entries.word[entry] / 256.0);
      error_pct = (f_stored / (n * 50.0) - 1.0) * 100.0;
      $display("%s: N = %0d band %0d word %0.3f trim %0d steps %0.2f/%0.2f codes, free-running %0.3f MHz (%0.3f %%), clk_lag %0.1f ps",
               case_name, n, dut.entries.band[entry], dut.entries.word[entry] / 256.0, dut.entries.dly[entry],
               dut.entries.step_up[entry] / 256.0, dut.entries.step_down[entry] / 256.0, f_stored, error_pct,
               stored_offset[entry]);
      if (error_pct < -0.5 || error_pct > 0.1)
        fail($sformatf("N = %0d stored code runs %0.3f %% from N x 50 MHz", n, error_pct));
      if (stored_offset[entry] > 0.5 * stored_tau[entry] || stored_offset[entry] < -0.5 * stored_tau[entry])
        fail($sformatf("N = %0d stored with clk_lag %0.1f ps off the reference", n, stored_offset[entry]));
      check_steps(n, dut.entries.band[entry], dut.entries.step_up[entry] / 256.0, dut.entries.step_down[entry] / 256.0);
      write_register(4'd3, 8'(entry));
      read_register(4'd4, value);
      if (value != {4'd0, dut.entries.band[entry]})
        fail($sformatf("TBAND reads %0d for N = %0d", value, n));
      read_register(4'd6, value);
      if (value != {1'b0, !dut.entries.park_oe[entry], dut.entries.dly[entry]})
        fail($sformatf("TDLY reads %02x for N = %0d", value, n));
      read_register(4'd5, value);
      if (value > 8'd63 || (value - dut.entries.word[entry] / 256.0) > 0.51 || (value - dut.entries.word[entry] / 256.0) < -0.51)
        fail($sformatf("TFINE reads %0d for word %0.3f", value, dut.entries.word[entry] / 256.0));
    end
  endtask

  // ramp the drift by a total over a number of cycles
  task automatic ramp_drift(input real total, input int number);
    real start;
    start = core.drift;
    for (int step = 1; step <= number; step++) begin
      cycles(1);
      core.drift = start + total * step / number;
    end
  endtask

  // trace the sequence
  bit trace;
  bit trace_cycles;
  int state_prev;
  initial begin
    trace = $test$plusargs("trace");
    trace_cycles = $test$plusargs("cycles");
    state_prev = 0;
  end
  always @(posedge refc) if (trace) begin
    if (dut.search.done)
      $display("trace %0.3f us: search N = %0d ok %0d band %0d word %0.3f up %0.2f down %0.2f counts %0d %0d %0d %0d",
               $realtime / 1.0e6, dut.search.ratio, dut.search.ok, dut.search.band, dut.search.word / 256.0,
               dut.search.step_up / 256.0, dut.search.step_down / 256.0, dut.search.count_fine_low,
               dut.search.count_fine_high, dut.search.count_up, dut.search.count_down);
    if (trace_cycles && go && dut.control.state != 2 && dut.control.state != 4)
      $display("cycle %0.3f us: state %0d count %0d early %0d lag %0d word %0.4f gear %0d fine %0d dly %0d period %0.2f ps last rise %0.1f",
               $realtime / 1.0e6, dut.control.state, dut.cycles, early, lag, dut.word / 256.0, dut.gear, fine, dly, core.period,
               (core.t_last_rise - $realtime));
    if (dut.meas_done)
      $display("trace %0.3f us: count %0d at band %0d fine %0d", $realtime / 1.0e6, dut.meas_total, band, fine);
    if (dut.control.state != state_prev)
      $display("trace %0.3f us: state %0d -> %0d, band %0d word %0.3f gear %0d dly %0d locked %0d oe %0d",
               $realtime / 1.0e6, state_prev, dut.control.state, band, dut.word / 256.0, dut.gear,
               dly, dut.locked, oe);
    state_prev = dut.control.state;
  end

  `include "cases.svh"

  initial begin
    failures  = 0;
    printed   = 0;
    rst_n     = 1'b0;
    ratio     = 4'd8;
    standby   = 1'b0;
    cfg_addr  = 4'd0;
    cfg_wdata = 8'd0;
    cfg_write = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("FATAL: no +case");
      $fatal(1);
    end
    #1;
    run_case(case_name);
    check_gating();
    $display("%s: %0d restarts held the code through fast", case_name, restarts_held);
    $display("case %s: %0d failures, %0d clk_out edges, %0d oe changes, %0d injections",
             case_name, failures, clock_checks, oe_changes, core.injections);
    $finish;
  end

endmodule
