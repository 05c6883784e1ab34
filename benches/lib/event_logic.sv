// Logic of the transient event bench

`timescale 1ps/1ps

module event_logic #(
  parameter int REFRESH_CYCLES = 50000,
  // 0: a wake from standby, 1: a ratio step
  parameter int SCENARIO = 0,
  parameter logic [3:0] FIRST_RATIO = 4'd15,
  parameter logic [3:0] SECOND_RATIO = 4'd15,
  // cycles of lock before the event, parked cycles after go falls, cycles of lock before done
  parameter int HOLD_CYCLES = 3,
  parameter int PARKED_CYCLES = 4,
  parameter int AFTER_CYCLES = 14,
  parameter logic [31:0] PRELOAD_BAND = 32'd0,
  parameter logic [111:0] PRELOAD_WORD = 112'd0,
  parameter logic [47:0] PRELOAD_DLY = 48'd0,
  parameter logic [111:0] PRELOAD_STEP_UP = 112'd0,
  parameter logic [111:0] PRELOAD_STEP_DOWN = 112'd0,
  parameter string EVENTS = "events.txt"
) (
  input  logic       refc,
  input  logic       rst_n,
  input  logic       early,
  input  logic       lag,
  input  logic       fdiv,
  input  logic [4:0] count,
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
  output logic       done
);

  int events;
  int held;
  int parked_for;
  int after;
  logic standby;
  logic [3:0] ratio;
  logic event_done;
  logic [7:0] cfg_rdata;

  molinj_logic #(.REFRESH_CYCLES(REFRESH_CYCLES)) logic_core (
    .refc      (refc),
    .rst_n     (rst_n),
    .ratio     (ratio),
    .standby   (standby),
    .cfg_addr  (4'd0),
    .cfg_wdata (8'd0),
    .cfg_write (1'b0),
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

  // load the calibrated table
  // The entries and the calibration flag are written behind the sequencer as the reset is
  // released, as the model's wrapper does, so the sequencer leaves IDLE on the stored codes.
  for (genvar entry = 0; entry < 8; entry++) begin : preload
    initial begin
      @(posedge logic_core.reset_n);
      logic_core.entries.slot[entry].stored = {1'b0, 1'b1, PRELOAD_BAND[4 * entry +: 4],
                                               PRELOAD_WORD[14 * entry +: 14], PRELOAD_DLY[6 * entry +: 6],
                                               PRELOAD_STEP_UP[14 * entry +: 14],
                                               PRELOAD_STEP_DOWN[14 * entry +: 14]};
    end
  end

  initial begin
    @(posedge logic_core.reset_n);
    #1 logic_core.control.cal_done = 1'b1;
  end

  // drive the pins
  // Pins change on the falling edge of refc, half a reference cycle from the logic's own edges.
  // The event comes HOLD_CYCLES after the first lock, the wake PARKED_CYCLES after go falls, and
  // done once lock has held AFTER_CYCLES after the event.
  initial begin
    standby    = 1'b0;
    ratio      = FIRST_RATIO;
    event_done = 1'b0;
    done       = 1'b0;
    held       = 0;
    parked_for = 0;
    after      = 0;
  end

  always @(negedge refc) begin
    if (!event_done) begin
      held <= lock ? held + 1 : 0;
      if (lock && held + 1 >= HOLD_CYCLES) begin
        event_done <= 1'b1;
        if (SCENARIO == 0)
          standby <= 1'b1;
        else
          ratio <= SECOND_RATIO;
      end
    end else if (SCENARIO == 0 && standby) begin
      parked_for <= go ? 0 : parked_for + 1;
      if (!go && parked_for + 1 >= PARKED_CYCLES)
        standby <= 1'b0;
    end else begin
      after <= lock ? after + 1 : 0;
      if (lock && after + 1 >= AFTER_CYCLES)
        done <= 1'b1;
    end
  end

  // log the events the bench measures
  // Every line is flushed, so a long run can be followed as it goes.
  initial events = $fopen(EVENTS, "w");

  always @(lock) begin $fdisplay(events, "lock %0t %0d", $time, lock); $fflush(events); end
  always @(oe) begin $fdisplay(events, "oe %0t %0d", $time, oe); $fflush(events); end
  always @(go) begin $fdisplay(events, "go %0t %0d", $time, go); $fflush(events); end
  always @(standby) begin $fdisplay(events, "standby %0t %0d", $time, standby); $fflush(events); end
  always @(ratio) begin $fdisplay(events, "ratio %0t %0d", $time, ratio); $fflush(events); end
  always @(dly) begin $fdisplay(events, "dly %0t %0d", $time, dly); $fflush(events); end
  always @(posedge refc) if (logic_core.control.state == 4'd8) $fdisplay(events, "refresh %0t", $time);

  // trace the sequencer, the counter's read, early and the FTL word on every refc edge
  int trace;
  initial trace = $fopen({EVENTS, ".cycles"}, "w");
  always @(posedge refc) begin
    $fdisplay(trace, "%0t %0d %0d %0d %0d %0d %0d", $time, logic_core.control.state, logic_core.reading, early,
              logic_core.word, logic_core.gear, lock);
    $fflush(trace);
  end
  always @(posedge logic_core.cal_done) begin
    $fdisplay(events, "cal_done %0t", $time);
    for (int entry = 0; entry < 8; entry++)
      $fdisplay(events, "entry %0d %0d %0d %0d %0d %0d %0d", entry, logic_core.entries.failed[entry],
                logic_core.entries.band[entry], logic_core.entries.word[entry], logic_core.entries.dly[entry],
                logic_core.entries.step_up[entry], logic_core.entries.step_down[entry]);
    $fflush(events);
  end

endmodule
