// Standby timer and synchroniser testbench

`timescale 1ps/1ps

module tb_standby;

  localparam int HALF_PERIOD = 10000;
  localparam int INTERVAL = 160;

  logic refc = 1'b0;
  logic rst_n = 1'b0;
  logic standby = 1'b0;
  logic parked = 1'b0;
  logic request, refresh_due;
  int passed = 0;
  int failed = 0;

  standby_ctrl #(.REFRESH_CYCLES(INTERVAL)) control (
    .refc(refc), .rst_n(rst_n), .standby(standby), .parked(parked), .request(request), .refresh_due(refresh_due)
  );

  always #HALF_PERIOD refc = ~refc;

  `include "check.svh"

  // edges from now to the next rise of refresh_due, at most a limit
  task automatic edges_to_refresh(input int limit, output int edges);
    edges = 0;
    while (!refresh_due && edges < limit) begin
      @(posedge refc);
      #1;
      edges++;
    end
  endtask

  initial begin
    int edges;
    #(3 * HALF_PERIOD);
    rst_n = 1'b1;

    // the request follows the pin on the first edge, either way
    @(posedge refc);
    #1000 standby = 1'b1;
    #1;
    check(!request, "request before an edge");
    @(posedge refc);
    #1;
    check(request, "no request on the first edge");
    @(posedge refc);
    #1000 standby = 1'b0;
    @(posedge refc);
    #1;
    check(!request, "request kept on the first edge after the pin fell");
    @(posedge refc);
    #1000 standby = 1'b1;
    @(posedge refc);
    #1;
    check(request, "no request on the first edge after the pin rose again");

    // a refresh every INTERVAL parked edges, none while running
    repeat (3 * INTERVAL) @(posedge refc);
    #1;
    check(!refresh_due, "refresh due while not parked");
    @(negedge refc);
    parked = 1'b1;
    edges_to_refresh(2 * INTERVAL, edges);
    check(edges == INTERVAL, $sformatf("first refresh after %0d parked edges, not %0d", edges, INTERVAL));

    // the sequencer leaves to refresh, and the timer starts again from zero
    @(negedge refc);
    parked = 1'b0;
    repeat (2) @(posedge refc);
    #1;
    check(!refresh_due, "refresh due kept after the sequencer left");
    repeat (20) @(posedge refc);
    @(negedge refc);
    parked = 1'b1;
    edges_to_refresh(2 * INTERVAL, edges);
    check(edges == INTERVAL, $sformatf("second refresh after %0d parked edges, not %0d", edges, INTERVAL));

    // a parking cut short restarts the count
    @(negedge refc);
    parked = 1'b0;
    repeat (3) @(posedge refc);
    @(negedge refc);
    parked = 1'b1;
    repeat (INTERVAL / 2) @(posedge refc);
    @(negedge refc);
    parked = 1'b0;
    repeat (3) @(posedge refc);
    @(negedge refc);
    parked = 1'b1;
    edges_to_refresh(2 * INTERVAL, edges);
    check(edges == INTERVAL, $sformatf("refresh %0d edges after a parking cut short, not %0d", edges, INTERVAL));

    $display("tb_standby: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
