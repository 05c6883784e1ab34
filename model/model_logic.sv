// Logic of the loop model

`timescale 1ps/1ps

module model_logic #(
  parameter int REFRESH_CYCLES = 50000,
  // table loaded as the reset is released, from an earlier calibration run
  parameter bit          PRELOAD = 1'b0,
  parameter logic [31:0] PRELOAD_BAND = 32'd0,
  parameter logic [111:0] PRELOAD_WORD = 112'd0,
  parameter logic [47:0] PRELOAD_DLY = 48'd0,
  parameter logic [111:0] PRELOAD_STEP_UP = 112'd0,
  parameter logic [111:0] PRELOAD_STEP_DOWN = 112'd0,
  parameter string EVENTS = "events.txt",
  // calibrate this entry alone from reset (ratio 8 + CAL_ENTRY), or every entry when -1, and raise
  // finished once the entry is stored
  parameter int CAL_ENTRY = -1,
  // once calibrated, read the table back through the register port and raise finished
  parameter bit READ_BACK = 1'b0,
  // once locked and SETTLE_CYCLES later, step the ratio to STEP_HIGH and back to STEP_LOW, hold each
  // STEP_CYCLES, and raise finished
  parameter bit STEPS = 1'b0,
  parameter int STEP_LOW = 8,
  parameter int STEP_HIGH = 15,
  parameter int SETTLE_CYCLES = 20,
  parameter int STEP_CYCLES = 110,
  // added to the FTL's first loaded word, in 1/256 code
  parameter int DRIFT_WORD = 0
) (
  input  logic       refc,
  input  logic       rst_n,
  input  logic       standby,
  input  logic       cfg_write,
  input  logic       r5,
  input  logic       refs,
  input  logic       run,
  input  logic       early,
  input  logic       lag,
  input  logic [3:0] ratio,
  input  logic [3:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic       lock,
  output logic       fast,
  output logic       low,
  output logic       go,
  output logic       oe,
  output logic [3:0] band,
  output logic [5:0] fine,
  output logic [3:0] str,
  output logic [5:0] dly,
  output logic [2:0] div_p,
  output logic [7:0] cfg_rdata,
  output logic       finished
);

  int events;

  logic [4:0] count;
  logic [5:0] edges;
  logic       window_end;

  // count ring cycles as the core's counter does
  // The core's counter is clocked by r4, whose rising edge comes about a stage delay before r5
  // falls, so the falling r5 edge stands in for it, half a period away from the locked rising edge
  // at refs. The window ends on the first such edge that finds refs high, and the read holds from
  // there until the next window ends. run low clears the count but not the read.
  always @(posedge refs) window_end <= 1'b1;

  initial begin
    count      = 5'd0;
    edges      = 6'd0;
    window_end = 1'b0;
  end

  always @(negedge run) edges <= 6'd0;

  always @(negedge r5) begin
    if (run) begin
      if (window_end) begin
        count      <= gray(edges + 6'd1);
        edges      <= 6'd0;
        window_end <= 1'b0;
      end else begin
        edges <= edges + 6'd1;
      end
    end
  end

  function automatic logic [4:0] gray(input logic [5:0] value);
    logic [4:0] binary;
    binary = value > 6'd31 ? 5'd31 : value[4:0];
    return binary ^ (binary >> 1);
  endfunction

  // take the pins, or the script's read-back and ratio steps once it runs
  logic       scripted;
  logic [3:0] script_ratio, script_addr;
  logic [7:0] script_wdata;
  logic       script_write;
  logic [3:0] ratio_used, addr_used;
  logic [7:0] wdata_used;
  logic       write_used;
  logic       entry_finished, script_finished;

  assign ratio_used = scripted ? script_ratio : ratio;
  assign addr_used  = scripted ? script_addr : cfg_addr;
  assign wdata_used = scripted ? script_wdata : cfg_wdata;
  assign write_used = scripted ? script_write : cfg_write;
  assign finished   = entry_finished || script_finished;

  molinj_logic #(.REFRESH_CYCLES(REFRESH_CYCLES)) logic_core (
    .refc      (refc),
    .rst_n     (rst_n),
    .ratio     (ratio_used),
    .standby   (standby),
    .cfg_addr  (addr_used),
    .cfg_wdata (wdata_used),
    .cfg_write (write_used),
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
    .fdiv      (1'b0)
  );

  // load a calibrated table
  // The table and the calibration flag are written behind the sequencer once, as the reset is
  // released, so that a run can start from the codes an earlier calibration run stored. The
  // sequencer then leaves IDLE as it does after its own calibration.
  for (genvar entry = 0; entry < 8; entry++) begin : preload
    initial begin
      if (PRELOAD) begin
        @(posedge logic_core.reset_n);
        logic_core.entries.slot[entry].stored = {1'b0, 1'b1, PRELOAD_BAND[4 * entry +: 4],
                                                 PRELOAD_WORD[14 * entry +: 14], PRELOAD_DLY[6 * entry +: 6],
                                                 PRELOAD_STEP_UP[14 * entry +: 14],
                                                 PRELOAD_STEP_DOWN[14 * entry +: 14]};
      end
    end
  end

  // The calibration flag is set a step after the entries, so the table logged on it is the loaded one.
  initial begin
    if (PRELOAD) begin
      @(posedge logic_core.reset_n);
      #1 logic_core.control.cal_done = 1'b1;
    end
  end

  // calibrate one entry alone
  // The sequencer calibrates from entry 0 up. Once the first band search has started, from the top
  // as it does for entry 0, the entry under calibration becomes CAL_ENTRY, so the search, the
  // divider and the lock detector all take its ratio, and the acquisition stores it there. The run
  // ends on that store: for CAL_ENTRY 7 the calibration would end there too, and below 7 it would go
  // on to the next entry, which the bench does not need.
  initial begin
    entry_finished = 1'b0;
    if (CAL_ENTRY >= 0) begin
      wait (logic_core.control.state == 4'd2 && logic_core.search.phase != 4'd0);
      #1 logic_core.control.cal_entry = 3'(CAL_ENTRY);
      wait (logic_core.control.table_write === 1'b1 && logic_core.control.table_write_entry == 3'(CAL_ENTRY));
      @(posedge refc);
      #1;
      $fflush(events);
      entry_finished = 1'b1;
    end
  end

  // start the FTL on a drifted word
  // The sequencer's first load is the present entry's word. Moving it before the FTL takes it puts
  // the loop where tracking would have taken it after a drift since calibration, which the FTL's
  // tracking step would need over a thousand cycles to reach.
  initial begin
    if (DRIFT_WORD != 0) begin
      wait (logic_core.control.ftl_load === 1'b1);
      #1 logic_core.control.ftl_load_word = 14'($signed({1'b0, logic_core.control.ftl_load_word}) + DRIFT_WORD);
    end
  end

  // read the table back and step the ratio
  // Each change is made on a falling refc edge, half a cycle before the logic samples it. The last
  // entry of a calibration is written on the edge after cal_done rises, so the read-back waits an
  // edge more.
  initial begin
    scripted        = 1'b0;
    script_finished = 1'b0;
    script_ratio    = 4'(STEP_LOW);
    script_addr     = 4'd0;
    script_wdata    = 8'd0;
    script_write    = 1'b0;
    if (READ_BACK || STEPS) begin
      wait (logic_core.cal_done === 1'b1);
      @(posedge refc);
      @(negedge refc);
      script_ratio = ratio;
      scripted     = 1'b1;
      if (READ_BACK) begin
        for (int entry = 0; entry < 8; entry++) begin
          script_addr  = 4'd3;
          script_wdata = 8'(entry);
          script_write = 1'b1;
          @(negedge refc);
          script_write = 1'b0;
          for (int address = 4; address <= 6; address++) begin
            script_addr = 4'(address);
            @(negedge refc);
            $fdisplay(events, "read %0t %0d %0d %0d", $time, entry, address, cfg_rdata);
          end
        end
        script_addr = 4'd0;
      end
      if (STEPS) begin
        wait (lock === 1'b1);
        repeat (SETTLE_CYCLES) @(negedge refc);
        script_ratio = 4'(STEP_HIGH);
        repeat (STEP_CYCLES) @(negedge refc);
        script_ratio = 4'(STEP_LOW);
        repeat (STEP_CYCLES) @(negedge refc);
      end
      repeat (2) @(negedge refc);
      $fflush(events);
      script_finished = 1'b1;
    end
  end

  // log the events the bench measures
  initial begin
    events = $fopen(EVENTS, "w");
  end

  always @(posedge r5) $fdisplay(events, "r %0t", $time);
  always @(lock) $fdisplay(events, "lock %0t %0d", $time, lock);
  always @(oe) $fdisplay(events, "oe %0t %0d", $time, oe);
  always @(go) $fdisplay(events, "go %0t %0d", $time, go);
  always @(run) $fdisplay(events, "run %0t %0d", $time, run);
  always @(standby) $fdisplay(events, "standby %0t %0d", $time, standby);
  always @(ratio_used) if (!$isunknown(ratio_used)) $fdisplay(events, "ratio %0t %0d", $time, ratio_used);
  always @(dly) $fdisplay(events, "dly %0t %0d", $time, dly);
  always @(posedge refc) if (logic_core.control.state == 4'd8) $fdisplay(events, "refresh %0t", $time);
  // each table write, with the entry's fields, on the edge that writes it, and the sequencer's state,
  // the FTL's word and gear, the trim and the detector's lock as they stand then, so that an
  // acquisition that timed out still shows where it got to
  // The write was decided on the edge before, so the state logged is the one held up to that edge.
  logic [3:0] state_decided;
  always @(posedge refc) state_decided <= logic_core.control.state;

  always @(posedge refc)
    if (logic_core.control.table_write === 1'b1)
      $fdisplay(events, "stored %0t %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time,
                logic_core.control.table_write_entry, logic_core.control.table_write_failed,
                logic_core.control.table_write_band, logic_core.control.table_write_word,
                logic_core.control.table_write_dly, logic_core.control.table_write_step_up,
                logic_core.control.table_write_step_down, state_decided, logic_core.word,
                logic_core.gear, logic_core.dly, logic_core.locked);

  always @(posedge refc)
    if (logic_core.reset_n)
      $fdisplay(events, "ftl %0t %0d %0d %0d", $time, logic_core.control.state, logic_core.gear, logic_core.word);
  // The last entry of a calibration is written on the edge after cal_done rises, so the table is
  // logged a step after that edge.
  always @(posedge logic_core.cal_done) begin
    $fdisplay(events, "cal_done %0t", $time);
    @(posedge refc);
    #1;
    for (int entry = 0; entry < 8; entry++)
      $fdisplay(events, "entry %0d %0d %0d %0d %0d %0d %0d", entry, logic_core.entries.failed[entry],
                logic_core.entries.band[entry], logic_core.entries.word[entry], logic_core.entries.dly[entry],
                logic_core.entries.step_up[entry], logic_core.entries.step_down[entry]);
    $fflush(events);
  end

endmodule
