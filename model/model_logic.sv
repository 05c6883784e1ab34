// Logic of the loop model

`timescale 1ps/1ps

module model_logic #(
  parameter int REFRESH_CYCLES = 50000,
  // table loaded as the reset is released, from an earlier calibration run
  parameter bit          PRELOAD = 1'b0,
  parameter logic [31:0] PRELOAD_BAND = 32'd0,
  parameter logic [111:0] PRELOAD_WORD = 112'd0,
  parameter logic [39:0] PRELOAD_DLY = 40'd0,
  parameter logic [111:0] PRELOAD_STEP_UP = 112'd0,
  parameter logic [111:0] PRELOAD_STEP_DOWN = 112'd0,
  parameter string EVENTS = "events.txt",
  // after the calibration (or the loaded table) read the table back through the register port,
  // and once locked and SETTLE_CYCLES later step the ratio to 15 and back to 8, each held
  // STEP_CYCLES, then raise finished
  parameter bit READ_BACK = 1'b0,
  parameter bit STEPS = 1'b0,
  parameter int SETTLE_CYCLES = 20,
  parameter int STEP_CYCLES = 110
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
  output logic [4:0] dly,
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

  // the pins, or the read-back and ratio steps once they run
  logic       scripted;
  logic [3:0] script_ratio, script_addr;
  logic [7:0] script_wdata;
  logic       script_write;
  logic [3:0] ratio_used, addr_used;
  logic [7:0] wdata_used;
  logic       write_used;

  assign ratio_used = scripted ? script_ratio : ratio;
  assign addr_used  = scripted ? script_addr : cfg_addr;
  assign wdata_used = scripted ? script_wdata : cfg_wdata;
  assign write_used = scripted ? script_write : cfg_write;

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
                                                 PRELOAD_WORD[14 * entry +: 14], PRELOAD_DLY[5 * entry +: 5],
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

  // read the table back and step the ratio
  // Each change is made on a falling refc edge, so the logic samples it half a cycle later.
  initial begin
    scripted     = 1'b0;
    finished     = 1'b0;
    script_ratio = 4'd8;
    script_addr  = 4'd0;
    script_wdata = 8'd0;
    script_write = 1'b0;
    if (READ_BACK || STEPS) begin
      wait (logic_core.cal_done === 1'b1);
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
        script_ratio = 4'd15;
        repeat (STEP_CYCLES) @(negedge refc);
        script_ratio = 4'd8;
        repeat (STEP_CYCLES) @(negedge refc);
      end
      repeat (2) @(negedge refc);
      $fflush(events);
      finished = 1'b1;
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
  always @(posedge refc) if (logic_core.table_write) $fdisplay(events, "stored %0t %0d", $time, logic_core.table_write_entry);
  always @(cfg_rdata) if (!$isunknown(cfg_rdata)) $fdisplay(events, "rdata %0t %0d", $time, cfg_rdata);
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
