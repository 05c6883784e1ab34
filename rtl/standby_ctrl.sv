// Standby request and refresh timer

`timescale 1ps/1ps

module standby_ctrl #(
  parameter int REFRESH_CYCLES = 50000
) (
  input  logic refc,
  input  logic rst_n,
  input  logic standby,
  input  logic parked,
  output logic request,
  output logic refresh_due
);

  // The timer counts ticks of a 16-cycle prescaler on a gated clock, so only
  // the prescaler and the synchroniser toggle on every edge while parked.
  localparam int PRESCALE   = 16;
  localparam int TICKS      = REFRESH_CYCLES / PRESCALE;
  localparam int TIMER_BITS = $clog2(TICKS + 1);

  logic [3:0] prescale;
  logic tick;
  logic timer_clock;
  logic [TIMER_BITS-1:0] timer;

  // resample the request
  // One flop only, because a second would cost the wake a cycle of its 8.
  // Its output has the rest of the 20 ns reference cycle, after the clock
  // gate's latch and the sequencer's logic it feeds, to resolve, where a kit
  // flip-flop's resolution time constant is tens of ps, so a metastable
  // request that outlasts it is far rarer than one in the part's life.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n)
      request <= 1'b0;
    else
      request <= standby;
  end

  // divide the parked reference by 16
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n)
      prescale <= 4'd0;
    else
      prescale <= parked ? prescale + 4'd1 : 4'd0;
  end

  assign tick = parked && prescale == 4'(PRESCALE - 1);

  // clock the timer on each tick, and once more to clear it after parking
  sky130_fd_sc_hd__dlclkp_1 timer_gate (
    .CLK  (refc),
    .GATE (tick || (!parked && (timer != '0 || refresh_due))),
    .GCLK (timer_clock)
  );

  // time the refresh while the ring is parked
  // 1 degree C a ms moves the ring about 0.05 % a ms, a third of a fine code,
  // so one refresh a ms keeps the drift at wake well inside the hold range.
  always_ff @(posedge timer_clock or negedge rst_n) begin
    if (!rst_n) begin
      timer       <= '0;
      refresh_due <= 1'b0;
    end else if (!parked) begin
      timer       <= '0;
      refresh_due <= 1'b0;
    end else if (timer == TIMER_BITS'(TICKS - 1)) begin
      timer       <= '0;
      refresh_due <= 1'b1;
    end else begin
      timer       <= timer + 1'b1;
      refresh_due <= 1'b0;
    end
  end

endmodule
