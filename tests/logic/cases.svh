// Logic bench cases

  // calibrate from reset and lock on the requested ratio
  task automatic start_locked(input logic [3:0] n);
    int taken;
    ratio = n;
    reset_logic();
    wait_calibrated(100.0);
    wait_lock(200, taken);
  endtask

  // clk_lag against the lag sampler's instant, averaged over cycles in lock
  task automatic check_alignment(input int number);
    real offset, sum;
    sum = 0.0;
    for (int cycle = 0; cycle < number; cycle++) begin
      @(posedge refc);
      #1;
      sum += lag_offset();
    end
    offset = sum / number;
    $display("%s: clk_lag %0.1f ps from the lag sampler's instant (tau %0.1f ps)", case_name, offset, core.tau);
    if (offset > 0.5 * core.tau || offset < -0.5 * core.tau)
      fail($sformatf("clk_lag %0.1f ps off the reference", offset));
  endtask

  task automatic expect_locked(input string when);
    if (!lock)
      fail($sformatf("no lock %s", when));
    if (!oe)
      fail($sformatf("oe low %s", when));
  endtask

  // cold calibration of every ratio
  task automatic case_cold_calibration();
    int taken;
    logic [7:0] value;
    ratio = 4'd12;
    reset_logic();
    wait_calibrated(100.0);
    check_table();
    wait_lock(200, taken);
    $display("%s: lock %0d cycles after calibration", case_name, taken);
    if (div_p != 3'd4)
      fail($sformatf("div_p %0d for N = 12", div_p));
    cycles(300);
    expect_locked("after 300 cycles of tracking");
    check_alignment(64);
    read_register(4'd2, value);
    if (value != 8'h65)
      fail($sformatf("STATUS reads %02x in lock after calibration", value));
  endtask

  // ratio steps after drift, both ways
  // The restart error is the loaded word against the word the loop holds
  // 200 cycles after lock, in fine codes.
  task automatic ratio_step(input logic [3:0] n);
    int taken;
    int oe_low_cycles;
    int fast_cycles;
    int releases_before;
    real loaded;
    int scalings_before;
    ratio = n;
    oe_low_cycles = 0;
    fast_cycles = 0;
    releases_before = core.releases;
    taken = 0;
    loaded = -1.0;
    scalings_before = scalings;
    while (oe && taken < 10) begin
      cycles(1);
      taken++;
    end
    while (!oe && oe_low_cycles < 400) begin
      cycles(1);
      oe_low_cycles++;
      #100;
      if (fast && core.releases == releases_before)
        fast_cycles++;
      if (loaded < 0.0 && dut.control.state == dut.control.ACQ_SHORT)
        loaded = dut.word / 256.0;
    end
    if (scalings != scalings_before + 1)
      fail($sformatf("%0d drifts scaled in the step to N = %0d", scalings - scalings_before, n));
    else if (scaled_word > 0.0 && scaled_word < 63.9 && (loaded - scaled_word > 0.05 || loaded - scaled_word < -0.05))
      fail($sformatf("word loaded %0.3f against %0.3f, the drift scaled by the entries' steps", loaded, scaled_word));
    if (fast_cycles != 8)
      fail($sformatf("fast high for %0d cycles before the release into N = %0d", fast_cycles, n));
    wait_lock(200, taken);
    cycles(200);
    $display("%s: N = %0d, oe low for %0d cycles, lock %0d cycles later (%0d in all), band %0d, word loaded %0.3f,"
             , case_name, n, oe_low_cycles, taken, oe_low_cycles + taken, band, loaded,
             " held %0.3f, restart error %+0.3f codes", dut.word / 256.0, loaded - dut.word / 256.0);
    expect_locked($sformatf("200 cycles after the step to N = %0d", n));
    if (oe_low_cycles < 20)
      fail($sformatf("oe rose %0d cycles into the ratio change", oe_low_cycles));
    if (oe_low_cycles + taken > 100)
      fail($sformatf("ratio step to N = %0d took %0d cycles", n, oe_low_cycles + taken));
    if (div_p != n - 8)
      fail($sformatf("div_p %0d for N = %0d", div_p, n));
  endtask

  task automatic case_ratio_steps(input real total);
    start_locked(4'd8);
    ramp_drift(total, 2000);
    cycles(200);
    expect_locked("after the drift at N = 8");
    $display("%s: drift %+0.2f %%, N = 8 word %0.3f against %0.3f stored", case_name, total * 100.0,
             dut.word / 256.0, dut.entries.word[0] / 256.0);
    ratio_step(4'd15);
    ratio_step(4'd8);
    ratio_step(4'd15);
  endtask

  // standby and wake
  task automatic enter_standby(output int go_delay);
    int waited;
    standby = 1'b1;
    waited = 0;
    while (oe && waited < 10) begin
      cycles(1);
      waited++;
    end
    go_delay = 0;
    while (go && go_delay < 10) begin
      cycles(1);
      go_delay++;
    end
    #100;
  endtask

  // wake and count reference cycles from the pin
  // The pin falls 1 ns after a refc edge, so the first resampling edge is
  // almost a whole cycle away, the slowest case. fast and go rise together
  // on the second edge and the chain releases run on the third.
  task automatic wake(input real lock_limit, output real release_cycles, output real lock_cycles);
    real t_pin, t_release;
    int fast_cycles, armed_cycles, releases_before, edges;
    releases_before = core.releases;
    @(posedge refc);
    #1000;
    standby = 1'b0;
    t_pin = $realtime;
    t_release = -1.0;
    fast_cycles = 0;
    armed_cycles = 0;
    edges = 0;
    while (!lock && edges < 200) begin
      @(posedge refc);
      edges++;
      if (t_release < 0.0 && core.releases != releases_before)
        t_release = $realtime;
      #100;
      if (t_release < 0.0) begin
        if (fast)
          fast_cycles++;
        if (go)
          armed_cycles++;
      end
    end
    release_cycles = (t_release - t_pin) / T_REF;
    lock_cycles = lock ? (lock_rose - t_pin) / T_REF : 1.0e9;
    if (t_release < 0.0)
      fail("run never released after the wake");
    else if (release_cycles > 3.0)
      fail($sformatf("run released %0.2f cycles after the pin", release_cycles));
    if (fast_cycles != 1)
      fail($sformatf("fast high for %0d cycles before the release", fast_cycles));
    if (armed_cycles < 1)
      fail("go not armed a cycle before the release");
    if (!lock)
      fail("no lock 200 cycles after the pin");
    else if (lock_cycles > lock_limit)
      fail($sformatf("lock %0.2f cycles after the pin, more than %0.0f", lock_cycles, lock_limit));
  endtask

  // wake while the ring runs, counting from the pin
  task automatic wake_running(output real lock_cycles);
    real t_pin;
    int edges;
    @(posedge refc);
    #1000;
    standby = 1'b0;
    t_pin = $realtime;
    edges = 0;
    while (!lock && edges < 200) begin
      @(posedge refc);
      edges++;
      #100;
    end
    lock_cycles = lock ? (lock_rose - t_pin) / T_REF : 1.0e9;
    if (!lock)
      fail("no lock 200 cycles after the pin");
    else if (lock_cycles > 6.0)
      fail($sformatf("lock %0.2f cycles after the pin, more than 6", lock_cycles));
  endtask

  task automatic case_standby_wake();
    int go_delay, taken, rises_before;
    real release_cycles, lock_cycles;
    logic [13:0] word_before;
    start_locked(4'd12);
    cycles(100);
    word_before = dut.word;
    enter_standby(go_delay);
    if (go_delay != 1)
      fail($sformatf("go dropped %0d cycles after oe", go_delay));
    cycles(3);
    #100;
    if (!low)
      fail("low not set in standby");
    if (fine != ((word_before + 14'd128) >> 8) && fine != ((dut.word + 14'd128) >> 8))
      fail($sformatf("standby fine %0d, not the rounded word %0.3f", fine, dut.word / 256.0));
    cycles(500);
    if (go || oe)
      fail("ring running in standby");
    wake(6.0, release_cycles, lock_cycles);
    $display("%s: release %0.2f cycles and lock %0.2f cycles after the pin", case_name, release_cycles,
             lock_cycles);
    cycles(200);
    expect_locked("200 cycles after wake");

    // a second standby with one refresh in it
    enter_standby(go_delay);
    rises_before = go_rises;
    cycles(51000);
    if (go_rises - rises_before != 1)
      fail($sformatf("%0d refreshes in 51000 cycles of standby", go_rises - rises_before));
    wake(6.0, release_cycles, lock_cycles);
    $display("%s: after a refreshed standby, release %0.2f cycles and lock %0.2f cycles after the pin",
             case_name, release_cycles, lock_cycles);
    cycles(200);
    expect_locked("200 cycles after the second wake");

    // change the ratio while parked, so the wake is a ratio change
    enter_standby(go_delay);
    ratio = 4'd9;
    cycles(300);
    if (go || oe)
      fail("ratio change in standby started the ring");
    standby = 1'b0;
    taken = 0;
    while (!lock && taken < 200) begin
      cycles(1);
      taken++;
    end
    $display("%s: N = 9 after a wake with a new ratio, lock %0d cycles after the wake", case_name, taken);
    if (div_p != 3'd1)
      fail($sformatf("div_p %0d after a wake at N = 9", div_p));
    cycles(200);
    expect_locked("200 cycles after a wake with a new ratio");
  endtask

  // drift while parked, with refreshes
  task automatic case_standby_refresh();
    int go_delay, taken, rises_before;
    real release_cycles, lock_cycles;
    start_locked(4'd15);
    cycles(100);
    enter_standby(go_delay);
    rises_before = go_rises;
    // drift 0.18 % over 3 ms, a little above the stated 0.05 % a ms
    ramp_drift(0.0018, 150000);
    $display("%s: %0d refreshes in 3 ms", case_name, go_rises - rises_before);
    if (go_rises - rises_before < 2 || go_rises - rises_before > 4)
      fail($sformatf("%0d refreshes in 3 ms", go_rises - rises_before));
    wake(6.0, release_cycles, lock_cycles);
    $display("%s: release %0.2f cycles and lock %0.2f cycles after the pin, word %0.3f against %0.3f stored",
             case_name, release_cycles, lock_cycles, dut.word / 256.0, dut.entries.word[7] / 256.0);
    cycles(200);
    expect_locked("200 cycles after wake");

    // wake three cycles into a refresh
    enter_standby(go_delay);
    rises_before = go_rises;
    taken = 0;
    while (go_rises == rises_before && taken < 60000) begin
      cycles(1);
      taken++;
    end
    if (go_rises == rises_before)
      fail("no refresh in 60000 cycles of standby");
    cycles(2);
    wake_running(lock_cycles);
    $display("%s: a wake 3 cycles into a refresh, lock %0.2f cycles after the pin", case_name, lock_cycles);
    cycles(200);
    expect_locked("200 cycles after a wake during a refresh");
  endtask

  // band step in tracking, made as a ratio change
  task automatic case_band_step();
    logic [3:0] band_before;
    int taken;
    start_locked(4'd11);
    band_before = band;
    $display("%s: N = 11 band %0d word %0.3f", case_name, band, dut.word / 256.0);
    ramp_drift(-0.012, 6000);
    taken = 0;
    while (!lock && taken < 200) begin
      cycles(1);
      taken++;
    end
    cycles(300);
    $display("%s: band %0d word %0.3f after the drift", case_name, band, dut.word / 256.0);
    if (band != band_before + 4'd1)
      fail($sformatf("band %0d after a drift of -1.2 %%, was %0d", band, band_before));
    expect_locked("after the band step");
  endtask

  // lost lock that only the adjacent band recovers
  task automatic case_lost_lock();
    logic [3:0] band_before;
    logic [3:0] band_expected;
    int taken;
    logic [7:0] value;
    real word_now;
    start_locked(4'd13);
    band_before = band;
    word_now = dut.word / 256.0;

    // move the ring so that its own band would need the word 40 codes away
    if (word_now >= 24.0) begin
      core.drift = core.code_mhz(band, word_now) / core.code_mhz(band, word_now + 40.0) - 1.0;
      band_expected = band + 4'd1;
    end else begin
      core.drift = core.code_mhz(band, word_now) / core.code_mhz(band, word_now - 40.0) - 1.0;
      band_expected = band - 4'd1;
    end
    $display("%s: band %0d word %0.3f, drift %0.2f %%", case_name, band, word_now, core.drift * 100.0);
    taken = 0;
    while (lock && taken < 50) begin
      cycles(1);
      taken++;
    end
    if (lock)
      fail("lock kept after a 10 % drop");
    wait_lock(1500, taken);
    $display("%s: band %0d before, %0d after, relock in %0d cycles", case_name, band_before, band, taken);
    if (band != band_expected)
      fail($sformatf("band %0d after recovery, was %0d", band, band_before));
    read_register(4'd2, value);
    if (!value[1])
      fail("STATUS shows no loss of lock");
    if (value[3])
      fail("STATUS shows calibration failed after a recovery");
    cycles(200);
    expect_locked("200 cycles after recovery");
  endtask

  // lost lock that no band recovers
  task automatic case_lost_lock_park();
    logic [7:0] value;
    int taken;
    int oe_changes_before;
    start_locked(4'd15);
    core.scale = 700.0 / core.f_high[15];
    taken = 0;
    while (dut.control.state != dut.control.PARK && taken < 3000) begin
      cycles(1);
      taken++;
    end
    cycles(20);
    read_register(4'd2, value);
    $display("%s: parked %0d cycles after the loss, STATUS %02x, band %0d fine %0d, %0.2f MHz", case_name, taken,
             value, band, fine, core.f_eff);
    if (value[7:5] != 3'd6 || !value[3] || !value[1])
      fail($sformatf("STATUS %02x after a failed recovery", value));
    if (!oe || str != 4'd0 || lock)
      fail("parked without oe, with injection or with lock");
    if (core.f_eff > 750.0)
      fail($sformatf("parked above 750 MHz (%0.2f MHz)", core.f_eff));
    oe_changes_before = oe_changes;
    cycles(2000);
    if (oe_changes != oe_changes_before || dut.search.active)
      fail("the parked loop retried");
  endtask

  // calibration that cannot succeed
  task automatic case_cal_fails();
    logic [7:0] value;
    logic [3:0] band_parked;
    logic [5:0] fine_parked;
    int oe_changes_before;
    // put the top of the last band at 720 MHz, out of reach of N = 15
    core.scale = 720.0 / core.f_high[15];
    ratio = 4'd15;
    reset_logic();
    wait_calibrated(100.0);
    cycles(50);
    read_register(4'd2, value);
    $display("%s: STATUS %02x, band %0d fine %0d, oe %0d, free-running %0.2f MHz", case_name, value, band, fine, oe,
             core.f_eff);
    if (!value[3])
      fail("calibration failed not reported");
    if (value[7:5] != 3'd6)
      fail($sformatf("state %0d, not parked", value[7:5]));
    if (!oe)
      fail("oe low when parked");
    if (str != 4'd0)
      fail("injection on when parked");
    if (core.f_eff > 750.0)
      fail($sformatf("parked above 750 MHz (%0.2f MHz)", core.f_eff));
    band_parked = band;
    fine_parked = fine;
    oe_changes_before = oe_changes;
    cycles(3000);
    if (band != band_parked || fine != fine_parked || oe_changes != oe_changes_before || dut.search.active)
      fail("the parked loop retried");
    if (lock)
      fail("lock reported when parked");
  endtask

  // ratio outside 8 to 15
  task automatic case_bad_ratio();
    logic [7:0] value;
    int oe_changes_before;
    start_locked(4'd10);
    oe_changes_before = oe_changes;
    ratio = 4'd5;
    cycles(100);
    read_register(4'd2, value);
    if (!value[4])
      fail("STATUS.ratio_err not set");
    if (div_p != 3'd2)
      fail($sformatf("div_p %0d after a bad ratio", div_p));
    if (oe_changes != oe_changes_before)
      fail("oe moved on a bad ratio");
    expect_locked("with a bad ratio");
    ratio = 4'd10;
    cycles(4);
    write_register(4'd2, 8'h10);
    read_register(4'd2, value);
    if (value[4])
      fail("STATUS.ratio_err not cleared by writing 1");
  endtask

  // reset in lock
  task automatic case_reset_in_lock();
    int taken;
    start_locked(4'd14);
    cycles(100);
    @(posedge refc);
    #7300;
    rst_n = 1'b0;
    #1;
    if (oe)
      fail("oe high in reset");
    cycles(1);
    #100;
    if (!go)
      fail("go dropped with oe in the same cycle");
    cycles(1);
    #100;
    if (go)
      fail("go high two cycles into reset");
    cycles(3);
    rst_n = 1'b1;
    wait_calibrated(100.0);
    wait_lock(200, taken);
    cycles(100);
    expect_locked("after the second calibration");
  endtask

  // standby during calibration
  task automatic case_standby_calibrating();
    int taken;
    real release_cycles, lock_cycles;
    ratio = 4'd9;
    reset_logic();
    cycles(500);
    standby = 1'b1;
    wait_calibrated(100.0);
    cycles(20);
    if (go || oe)
      fail("ring running after calibration with standby requested");
    check_table();
    cycles(200);
    // codes that never locked take the full count, 16 exact reads after the partial one
    wake(26.0, release_cycles, lock_cycles);
    $display("%s: cold wake, release %0.2f cycles and lock %0.2f cycles after the pin", case_name,
             release_cycles, lock_cycles);
    if (lock_cycles - release_cycles < 16.5)
      fail($sformatf("a wake on codes that never locked declared lock %0.2f cycles after the release",
                     lock_cycles - release_cycles));
    cycles(100);
    expect_locked("after wake");
  endtask

  // registers and the override sweep
  task automatic case_registers();
    logic [7:0] value;
    logic [5:0] whole_low, whole_high;
    int expected, counted;
    start_locked(4'd12);
    read_register(4'd0, value);
    if (value != 8'h1d)
      fail($sformatf("CTRL reads %02x", value));
    read_register(4'd1, value);
    if (value != 8'd8)
      fail($sformatf("INJ reads %02x", value));
    write_register(4'd1, 8'd11);
    cycles(4);
    read_register(4'd1, value);
    if (value != 8'd11 || str != 4'd11)
      fail($sformatf("INJ reads %02x, str %0d", value, str));
    write_register(4'd1, 8'd8);
    read_register(4'd2, value);
    if (value[0] != 1'b1 || value[2] != 1'b1 || value[7:5] != 3'd3)
      fail($sformatf("STATUS reads %02x in lock", value));
    // CODE holds the modulator's code of a cycle before, which the MASH 1-1
    // places anywhere from one code below the word's whole code to two above,
    // so it is checked against that span of the word before and after the read.
    whole_low = dut.word[13:8];
    read_register(4'd7, value);
    whole_high = dut.word[13:8];
    if (whole_high < whole_low)
      {whole_low, whole_high} = {whole_high, whole_low};
    if (int'(value) < int'(whole_low) - 1 || int'(value) > int'(whole_high) + 2)
      fail($sformatf("CODE reads %0d against the word %0.3f", value, dut.word / 256.0));
    write_register(4'd3, 8'd4);
    read_register(4'd3, value);
    if (value != 8'd4)
      fail($sformatf("TSEL reads %0d", value));

    // sweep the manual codes free-running
    write_register(4'd9, 8'd3);
    write_register(4'd10, 8'd10);
    write_register(4'd8, 8'd1);
    for (int point = 0; point < 4; point++) begin
      write_register(4'd9, 8'(2 + 4 * point));
      write_register(4'd10, 8'(10 + 15 * point));
      cycles(150);
      read_register(4'd11, value);
      counted = value;
      read_register(4'd12, value);
      counted += 256 * value;
      expected = $rtoi(core.code_mhz(2 + 4 * point, 10.0 + 15 * point) * 64.0 / 50.0 + 0.5);
      $display("%s: override band %0d fine %0d counts %0d, model %0d", case_name, 2 + 4 * point, 10 + 15 * point,
               counted, expected);
      if (counted < expected - 2 || counted > expected + 2)
        fail($sformatf("FCNT %0d against %0d", counted, expected));
      if (oe)
        fail("oe high in override");
      if (band != 4'(2 + 4 * point) || fine != 6'(10 + 15 * point))
        fail("override codes not on band and fine");
    end
    write_register(4'd8, 8'd0);
    wait_lock(300, counted);
    cycles(100);
    expect_locked("after the override");

    // disable, enable and recalibrate through CTRL
    write_register(4'd0, 8'h1c);
    cycles(10);
    if (go || oe || lock)
      fail("ring running with CTRL.enable low");
    read_register(4'd2, value);
    if (value[7:5] != 3'd0)
      fail($sformatf("state %0d with CTRL.enable low", value[7:5]));
    write_register(4'd0, 8'h1d);
    wait_lock(300, counted);
    cycles(50);
    expect_locked("after CTRL.enable rises again");
    write_register(4'd0, 8'h1f);
    cycles(10);
    if (dut.cal_done || oe)
      fail("CTRL.start did not restart calibration with oe low");
    wait_calibrated(100.0);
    wait_lock(300, counted);
    cycles(50);
    expect_locked("after a calibration started through CTRL");
  endtask

  // read one count of N + 1 across a refc edge, as a slip of the ring gives
  logic [4:0] slipped;
  task automatic slip_count();
    slipped = 5'(div_p) + 5'd9;
    slipped = slipped ^ (slipped >> 1);
    @(negedge refc);
    force dut.count = slipped;
    @(negedge refc);
    release dut.count;
  endtask

  // slips after a short relock
  task automatic case_short_relock_slip();
    int go_delay, taken, dropped, recovering;
    real release_cycles, lock_cycles;
    logic [7:0] value;
    start_locked(4'd12);
    cycles(100);

    // slip two cycles after a short relock
    enter_standby(go_delay);
    cycles(300);
    wake(6.0, release_cycles, lock_cycles);
    $display("%s: short relock %0.2f cycles after the pin", case_name, lock_cycles);
    cycles(2);
    slip_count();
    dropped = -1;
    recovering = 0;
    taken = 0;
    while (taken < 200 && !(dropped >= 0 && lock)) begin
      cycles(1);
      taken++;
      #100;
      if (dropped < 0 && !lock)
        dropped = taken;
      if (dut.state_code != 3'd3)
        recovering++;
      if (!oe)
        fail("oe low after a slip on a short relock");
    end
    $display("%s: a slip after the short relock dropped lock after %0d cycles and lock came back %0d cycles"
             , case_name, dropped, taken, " after the slip, %0d cycles outside tracking", recovering);
    if (dropped < 0 || dropped > 2)
      fail($sformatf("lock not dropped within 2 cycles of a slip after a short relock (%0d)", dropped));
    if (recovering != 0)
      fail($sformatf("%0d cycles outside tracking after a slip on a short relock", recovering));
    if (!lock)
      fail("no lock 200 cycles after a slip on a short relock");
    else if (taken < 16 || taken > 24)
      fail($sformatf("lock %0d cycles after a slip on a short relock, not the full count", taken));
    read_register(4'd2, value);
    if (value[1])
      fail("STATUS shows a loss of lock for a slip on a short relock");
    cycles(200);
    expect_locked("200 cycles after a slip on a short relock");

    // slip after the full count, a loss that recovery handles
    enter_standby(go_delay);
    cycles(300);
    wake(6.0, release_cycles, lock_cycles);
    cycles(20);
    slip_count();
    cycles(2);
    #100;
    if (lock || dut.state_code != 3'd5)
      fail($sformatf("a slip 20 cycles after a short relock left state %0d, lock %0d", dut.state_code, lock));
    read_register(4'd2, value);
    if (!value[1])
      fail("STATUS shows no loss for a slip after the full count");
    wait_lock(1500, taken);
    $display("%s: a slip 20 cycles after a short relock recovered in %0d cycles", case_name, taken);
    cycles(200);
    expect_locked("200 cycles after the recovery");
  endtask

  // a slip during the short count of a wake
  // The read after the first exact one reads N + 1 before lock has risen, so
  // the short count starts again and lock rises on the second exact read
  // after the slip, not after 16.
  task automatic case_short_count_slip();
    int go_delay, edges, recovering;
    real t_pin, t_slip, lock_cycles, after_slip;
    logic [7:0] value;
    start_locked(4'd12);
    cycles(100);
    enter_standby(go_delay);
    cycles(300);

    // wake, and slip the read after the first exact one
    @(posedge refc);
    #1000;
    standby = 1'b0;
    t_pin = $realtime;
    edges = 0;
    while (dut.detector.run == 5'd0 && edges < 20) begin
      cycles(1);
      edges++;
      #100;
    end
    if (dut.detector.run != 5'd1 || dut.locked || lock)
      fail($sformatf("%0d exact reads and lock %0d %0d edges after the pin, not one exact read before lock",
                     dut.detector.run, lock, edges));
    slip_count();
    t_slip = $realtime - T_REF / 2.0;

    // lock on the short count again
    recovering = 0;
    edges = 0;
    while (!lock && edges < 200) begin
      cycles(1);
      edges++;
      #100;
      if (dut.state_code != 3'd3)
        recovering++;
    end
    lock_cycles = lock ? (lock_rose - t_pin) / T_REF : 1.0e9;
    after_slip = lock ? (lock_rose - t_slip) / T_REF : 1.0e9;
    $display("%s: a slip on the read judged %0.2f cycles after the pin, lock %0.2f cycles after the slip and %0.2f after the pin",
             case_name, (t_slip - t_pin) / T_REF, after_slip, lock_cycles);
    if (!lock)
      fail("no lock 200 cycles after a slip during the short count");
    else if (after_slip > 2.0)
      fail($sformatf("lock %0.2f cycles after a slip during the short count, not the short count", after_slip));
    if (recovering != 0)
      fail($sformatf("%0d cycles outside tracking after a slip during the short count", recovering));
    read_register(4'd2, value);
    if (value[1])
      fail("STATUS shows a loss of lock for a slip during the short count");
    cycles(200);
    expect_locked("200 cycles after a slip during the short count");
  endtask

  // recovery with the alignment off through CTRL, and standby during recovery
  task automatic case_recover_align_off();
    logic [5:0] dly_held;
    logic [3:0] band_before;
    logic [7:0] value;
    int taken, trim_moves, recovering, go_delay;
    real word_now, release_cycles, lock_cycles;
    start_locked(4'd13);
    cycles(100);
    write_register(4'd0, 8'h15);
    cycles(10);
    dly_held = dly;
    band_before = band;
    word_now = dut.word / 256.0;

    // lose lock as in the lost_lock case and recover
    if (word_now >= 24.0)
      core.drift = core.code_mhz(band, word_now) / core.code_mhz(band, word_now + 40.0) - 1.0;
    else
      core.drift = core.code_mhz(band, word_now) / core.code_mhz(band, word_now - 40.0) - 1.0;
    trim_moves = 0;
    recovering = 0;
    taken = 0;
    while (taken < 2000 && !(recovering > 0 && lock)) begin
      cycles(1);
      taken++;
      #100;
      if (dut.state_code == 3'd5)
        recovering++;
      if (dly != dly_held)
        trim_moves++;
    end
    $display("%s: band %0d to %0d, %0d cycles in recovery, lock after %0d cycles, trim %0d against %0d held",
             case_name, band_before, band, recovering, taken, dly, dly_held);
    if (recovering == 0)
      fail("no recovery after a drift of 40 codes");
    if (!lock)
      fail("no lock 2000 cycles after a drift of 40 codes");
    if (trim_moves != 0)
      fail($sformatf("the trim moved in %0d cycles with the alignment off", trim_moves));
    cycles(200);
    expect_locked("200 cycles after a recovery with the alignment off");
    if (dly != dly_held)
      fail($sformatf("trim %0d after the recovery, %0d held", dly, dly_held));

    // standby in recovery parks the ring
    slip_count();
    taken = 0;
    while (dut.state_code != 3'd5 && taken < 5) begin
      cycles(1);
      taken++;
    end
    if (dut.state_code != 3'd5)
      fail("no recovery after a slip");
    standby = 1'b1;
    taken = 0;
    while ((go || !dut.parked) && taken < 20) begin
      cycles(1);
      taken++;
    end
    $display("%s: parked %0d cycles after standby in recovery", case_name, taken);
    if (go || oe || !dut.parked)
      fail("standby in recovery did not park the ring within 20 cycles");
    cycles(300);
    if (go || oe)
      fail("ring running in standby after a recovery");
    wake(26.0, release_cycles, lock_cycles);
    $display("%s: wake after standby in recovery, lock %0.2f cycles after the pin", case_name, lock_cycles);
    if (lock_cycles - release_cycles < 16.5)
      fail($sformatf("a wake from a parked recovery declared lock %0.2f cycles after the release",
                     lock_cycles - release_cycles));
    cycles(200);
    expect_locked("200 cycles after a wake from a parked recovery");
    read_register(4'd0, value);
    if (value != 8'h15)
      fail($sformatf("CTRL reads %02x after the recoveries", value));
  endtask

  // calibrate with the alignment's target past an end of the trim
  // Each entry must be stored calibrated, on the end, with its end stop
  // flagged in TDLY, and the locked loop must show the end stop in TRIM.
  task automatic calibrate_past_trim(input real shift, input logic [5:0] end_code);
    logic [7:0] value;
    int taken;
    core.lag_shift = shift;
    $display("%s: lag sampler moved %0.2f tau, the trim's end at %0d", case_name, shift, end_code);
    wait_calibrated(100.0);
    read_register(4'd2, value);
    if (value[3] || !value[2])
      fail($sformatf("STATUS reads %02x after calibrating past the trim's end", value));
    for (int entry = 0; entry < 8; entry++) begin
      $display("%s: N = %0d failed %0d trim %0d end stop %0d", case_name, entry + 8, dut.entries.failed[entry],
               dut.entries.dly[entry], !dut.entries.park_oe[entry]);
      if (dut.entries.failed[entry])
        fail($sformatf("N = %0d stored as failed with the target past the trim's end", entry + 8));
      write_register(4'd3, 8'(entry));
      read_register(4'd6, value);
      if (value != {1'b0, 1'b1, end_code})
        fail($sformatf("TDLY reads %02x for N = %0d, not the end stop at %0d", value, entry + 8, end_code));
    end
    wait_lock(200, taken);
    cycles(100);
    expect_locked("with the trim on its end stop");
    read_register(4'd13, value);
    if (value != {1'b0, 1'b1, end_code})
      fail($sformatf("TRIM reads %02x in lock, not the end stop at %0d", value, end_code));
    read_register(4'd2, value);
    if (value != 8'h65)
      fail($sformatf("STATUS reads %02x in lock with the trim on its end stop", value));
  endtask

  // alignment target past the top of the trim, then past its bottom
  // The model cannot sample lag before the reference edge, so the bottom
  // is reached through the next period: at 7.375 tau the target lies 2 to
  // 6 codes under 0, close enough that the centre still steps down to it.
  task automatic case_trim_end_stop();
    logic [7:0] value_trim;
    ratio = 4'd12;
    reset_logic();
    calibrate_past_trim(6.25, 6'd63);
    write_register(4'd0, 8'h1f);
    cycles(2);
    if (dut.cal_done)
      fail("CTRL.start did not restart calibration");
    calibrate_past_trim(7.375, 6'd0);
    core.lag_shift = 0.0;
    cycles(400);
    read_register(4'd13, value_trim);
    if (value_trim[6] || value_trim[5:0] == 6'd0)
      fail($sformatf("TRIM reads %02x 400 cycles after the target came back in range", value_trim));
  endtask

  // calibrate every ratio over the table's drift
  // Drifts run from -0.3 % to +0.3 % in 0.01 % steps, then +0.1165 %, where
  // the power bench's ring sits. Every entry must be stored calibrated and
  // no acquisition may reach ACQ_TIMEOUT.
  int acquisition_cycles [8];
  int longest_acquisition [8];
  int acquisition_timeouts;
  initial acquisition_timeouts = 0;
  always @(posedge refc) begin
    #50;
    if (rst_n === 1'b1 && dut.control.state == dut.control.CAL_ACQ) begin
      acquisition_cycles[dut.control.cal_entry] = dut.control.timer;
      if (dut.control.timer == 9'(dut.control.ACQ_TIMEOUT) && !dut.control.settled)
        acquisition_timeouts++;
    end
  end

  task automatic calibrate_at_drift(input real drift, inout int missed);
    int failed;
    core.drift = drift;
    acquisition_timeouts = 0;
    for (int entry = 0; entry < 8; entry++)
      acquisition_cycles[entry] = 0;
    reset_logic();
    wait_calibrated(100.0);

    // let the last entry's write land
    cycles(2);
    failed = 0;
    for (int entry = 0; entry < 8; entry++) begin
      if (dut.entries.failed[entry]) begin
        failed++;
        fail($sformatf("N = %0d stored as failed at a drift of %+0.4f %%", entry + 8, drift * 100.0));
      end
      if (acquisition_cycles[entry] > longest_acquisition[entry])
        longest_acquisition[entry] = acquisition_cycles[entry];
    end
    if (acquisition_timeouts != 0)
      fail($sformatf("%0d acquisitions timed out at a drift of %+0.4f %%", acquisition_timeouts, drift * 100.0));
    if (failed != 0)
      missed++;
    $display("%s: drift %+0.4f %%, %0d entries failed, acquisitions of N = 13 and 15 took %0d and %0d cycles",
             case_name, drift * 100.0, failed, acquisition_cycles[5], acquisition_cycles[7]);
  endtask

  task automatic case_calibration_drift();
    int missed;
    ratio = 4'd15;
    missed = 0;
    for (int entry = 0; entry < 8; entry++)
      longest_acquisition[entry] = 0;
    for (int step = -30; step <= 30; step++)
      calibrate_at_drift(step * 0.0001, missed);
    calibrate_at_drift(0.001165, missed);
    $display("%s: %0d of 62 drifts stored a failed entry", case_name, missed);
    for (int entry = 0; entry < 8; entry++)
      $display("%s: N = %0d, longest acquisition %0d of %0d cycles", case_name, entry + 8, longest_acquisition[entry],
               dut.control.ACQ_TIMEOUT);
  endtask

  task automatic run_case(input string name);
    if (name == "cold_calibration") case_cold_calibration();
    else if (name == "ratio_steps_up") case_ratio_steps(0.01);
    else if (name == "ratio_steps_down") case_ratio_steps(-0.01);
    else if (name == "standby_wake") case_standby_wake();
    else if (name == "standby_refresh") case_standby_refresh();
    else if (name == "band_step") case_band_step();
    else if (name == "lost_lock") case_lost_lock();
    else if (name == "cal_fails") case_cal_fails();
    else if (name == "lost_lock_park") case_lost_lock_park();
    else if (name == "bad_ratio") case_bad_ratio();
    else if (name == "reset_in_lock") case_reset_in_lock();
    else if (name == "standby_calibrating") case_standby_calibrating();
    else if (name == "registers") case_registers();
    else if (name == "short_relock_slip") case_short_relock_slip();
    else if (name == "short_count_slip") case_short_count_slip();
    else if (name == "recover_align_off") case_recover_align_off();
    else if (name == "trim_end_stop") case_trim_end_stop();
    else if (name == "calibration_drift") case_calibration_drift();
    else begin
      $display("FATAL: no case %s", name);
      $fatal(1);
    end
  endtask
