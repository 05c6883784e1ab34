// Logic state for the power bench

`timescale 1ps/1ps

module power_state;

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

  int file;
  int waited;
  int tracking;
  int parked;
  int refresh_start, refresh_cycles, cycle_index, interval;
  int standby_record, standby_skipped, record_after_lock;
  real drift;

  molinj_logic dut (
    .refc (refc), .rst_n (rst_n), .ratio (ratio), .standby (standby),
    .cfg_addr (cfg_addr), .cfg_wdata (cfg_wdata), .cfg_write (cfg_write), .cfg_rdata (cfg_rdata),
    .lock (lock), .band (band), .fine (fine), .fast (fast), .low (low), .str (str), .dly (dly),
    .go (go), .oe (oe), .div_p (div_p), .early (early), .lag (lag), .count (count), .fdiv (fdiv)
  );

  analog_core core (
    .refc (refc), .band (band), .fine (fine), .fast (fast), .low (low), .str (str), .dly (dly),
    .go (go), .oe (oe), .div_p (div_p), .early (early), .lag (lag), .count (count), .fdiv (fdiv),
    .r5 (r5), .clk_lag (clk_lag), .clk_out (clk_out)
  );

  // wait for the low phase of refc, where the SPICE deck starts
  task automatic low_phase();
    @(posedge refc);
    #(T_REF * 0.75);
  endtask

  // record every net of the netlist, for a number of cycles or to the end
  // The first window opens the dump file and later ones switch it back on.
  bit recording;
  task automatic record(input int cycles);
    string path;
    if (!recording) begin
      if (!$value$plusargs("vcd=%s", path)) begin
        $display("FATAL: no +vcd");
        $fatal(1);
      end
      $dumpfile(path);
      $dumpvars(1, dut);
      recording = 1'b1;
    end else begin
      $dumpon;
    end
    if (cycles > 0)
      fork
        begin
          #(T_REF * cycles);
          $dumpoff;
        end
      join_none
  endtask

  // write every flop's state and the ports
  task automatic dump(input string name);
    $fdisplay(file, "state %s %0.1f", name, $realtime);
    $fdisplay(file, "port band %0d", band);
    $fdisplay(file, "port fine %0d", fine);
    $fdisplay(file, "port fast %0d", fast);
    $fdisplay(file, "port low %0d", low);
    $fdisplay(file, "port str %0d", str);
    $fdisplay(file, "port dly %0d", dly);
    $fdisplay(file, "port go %0d", go);
    $fdisplay(file, "port oe %0d", oe);
    $fdisplay(file, "port div_p %0d", div_p);
    $fdisplay(file, "port lock %0d", lock);
    $fdisplay(file, "port word %0d", dut.\control.word );
`include "power_flops.svh"
    $fdisplay(file, "end %s", name);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("state=%s", path)) begin
      $display("FATAL: no +state");
      $fatal(1);
    end
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("FATAL: cannot write %s", path);
      $fatal(1);
    end
    if (!$value$plusargs("tracking=%d", tracking))
      tracking = 300;
    if (!$value$plusargs("parked=%d", parked))
      parked = 100;
    if (!$value$plusargs("standby_record=%d", standby_record) ||
        !$value$plusargs("standby_skipped=%d", standby_skipped) ||
        !$value$plusargs("record_after_lock=%d", record_after_lock)) begin
      $display("FATAL: no +standby_record, +standby_skipped or +record_after_lock");
      $fatal(1);
    end

    // scale the core model's ring to the transistor ring's measured frequency
    // The core model sets its own drift at time 0, so this waits a step.
    if ($value$plusargs("drift=%f", drift)) begin
      #1;
      core.drift = drift;
    end

    // reset and calibrate at N = 15
    ratio     = 4'd15;
    standby   = 1'b0;
    rst_n     = 1'b0;
    cfg_write = 1'b0;
    cfg_addr  = 4'd0;
    cfg_wdata = 8'd0;
    repeat (4) @(posedge refc);
    #3000;
    rst_n = 1'b1;
    $display("power_state: reset released");

    waited = 0;
    while (!lock && waited < 20000) begin
      @(posedge refc);
      waited++;
    end
    if (!lock) begin
      $display("FATAL: no lock within %0d cycles", waited);
      $fatal(1);
    end
    $display("power_state: lock after %0d cycles, band %0d, fine %0d, dly %0d", waited, band, fine, dly);
    repeat (tracking) @(posedge refc);
    if (!lock || !oe || !go) begin
      $display("FATAL: not in lock after %0d cycles of tracking", tracking);
      $fatal(1);
    end

    // park and dump the standby state, and again where the logic's window starts
    @(negedge refc);
    standby = 1'b1;
    repeat (parked) @(posedge refc);
    if (go || oe || !low) begin
      $display("FATAL: not parked after %0d cycles of standby", parked);
      $fatal(1);
    end
    low_phase();
    dump("standby");
    record(standby_record);
    repeat (standby_skipped) low_phase();
    dump("parked");

    // time one refresh from the bias's return to full power until it parks again
    refresh_start = -1;
    refresh_cycles = 0;
    cycle_index = 0;
    while (cycle_index < 60000 && refresh_start < 0) begin
      @(posedge refc);
      cycle_index++;
      if (!low || go)
        refresh_start = cycle_index;
    end
    while (cycle_index < 60000 && (!low || go)) begin
      refresh_cycles++;
      @(posedge refc);
      cycle_index++;
    end
    if (refresh_start < 0) begin
      $display("FATAL: no refresh within %0d cycles of standby", cycle_index);
      $fatal(1);
    end
    // time the interval to the next refresh
    interval = refresh_cycles;
    while (interval < 120000 && low && !go) begin
      @(posedge refc);
      interval++;
    end
    if (low && !go) begin
      $display("FATAL: no second refresh within %0d cycles", interval);
      $fatal(1);
    end
    while (!low || go)
      @(posedge refc);
    refresh_start = refresh_start + parked + standby_skipped + 1;
    $fdisplay(file, "refresh %0d %0d %0d", refresh_start, refresh_cycles, interval);
    $display("power_state: refresh after %0d cycles of standby, %0d cycles at full bias, every %0d cycles",
             refresh_start, refresh_cycles, interval);

    // wake and dump the low phase before the release edge
    // The pulse gate has taken go on the falling edge, so the next rising
    // reference edge releases run.
    repeat (parked) @(posedge refc);
    @(negedge refc);
    standby = 1'b0;
    waited = 0;
    do begin
      low_phase();
      waited++;
    end while (!(core.armed && !core.running) && waited < 20);
    if (!core.armed || core.running) begin
      $display("FATAL: no release armed within %0d cycles of the wake", waited);
      $fatal(1);
    end
    dump("wake");
    record(0);
    $display("power_state: release armed %0d cycles after the wake", waited);

    // dump the low phase before the first reference edge with lock high
    waited = 0;
    do begin
      low_phase();
      waited++;
    end while (!lock && waited < 40);
    if (!lock) begin
      $display("FATAL: no lock within %0d cycles of the release", waited);
      $fatal(1);
    end
    dump("locked");
    $fdisplay(file, "relock %0d", waited);
    repeat (record_after_lock) @(posedge refc);
    #(T_REF / 2);
    $display("power_state: lock high from reference edge %0d, the release being edge 0", waited);
    $fclose(file);
    $finish;
  end

endmodule
