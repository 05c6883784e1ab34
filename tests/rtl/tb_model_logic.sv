// Loop model logic wrapper testbench

`timescale 1ps/1ps

module tb_model_logic;

  localparam int HALF_PERIOD = 10000;
  // ten ring periods a reference cycle, the edges away from refs
  localparam int RING_HALF = 1000;

  logic refc = 1'b0;
  logic refs = 1'b0;
  logic r5 = 1'b1;
  logic run = 1'b0;
  logic rst_n = 1'b0;
  logic extra = 1'b0;
  logic lock, fast, low, go, oe;
  logic [3:0] band, str;
  logic [5:0] fine;
  logic [5:0] dly;
  logic [2:0] div_p;
  logic [7:0] cfg_rdata;
  int passed = 0;
  int failed = 0;

  model_logic #(
    .PRELOAD(1'b1),
    .PRELOAD_BAND({4'd9, 4'd8, 4'd7, 4'd6, 4'd5, 4'd4, 4'd3, 4'd2}),
    .PRELOAD_WORD({14'd8000, 14'd7000, 14'd6000, 14'd5000, 14'd4000, 14'd3000, 14'd2000, 14'd1000}),
    .PRELOAD_DLY({6'd23, 6'd22, 6'd21, 6'd20, 6'd19, 6'd18, 6'd17, 6'd16}),
    .EVENTS("tb_model_logic.events")
  ) wrapper (
    .refc(refc), .rst_n(rst_n), .standby(1'b1), .cfg_write(1'b0), .r5(r5), .refs(refs), .run(run),
    .early(1'b0), .lag(1'b0), .ratio(4'd10), .cfg_addr(4'd2), .cfg_wdata(8'd0),
    .lock(lock), .fast(fast), .low(low), .go(go), .oe(oe), .band(band), .fine(fine), .str(str), .dly(dly),
    .div_p(div_p), .cfg_rdata(cfg_rdata)
  );

  // a second wrapper reads its loaded table back through the register port
  logic reader_finished;
  logic [7:0] reader_rdata;

  model_logic #(
    .PRELOAD(1'b1),
    .PRELOAD_BAND({4'd9, 4'd8, 4'd7, 4'd6, 4'd5, 4'd4, 4'd3, 4'd2}),
    .PRELOAD_WORD({14'd8000, 14'd7000, 14'd6000, 14'd5000, 14'd4000, 14'd3000, 14'd2000, 14'd1000}),
    .PRELOAD_DLY({6'd23, 6'd22, 6'd21, 6'd20, 6'd19, 6'd18, 6'd17, 6'd16}),
    .EVENTS("tb_model_logic_reader.events"),
    .READ_BACK(1'b1)
  ) reader (
    .refc(refc), .rst_n(rst_n), .standby(1'b1), .cfg_write(1'b0), .r5(1'b1), .refs(refs), .run(1'b0),
    .early(1'b0), .lag(1'b0), .ratio(4'd8), .cfg_addr(4'd2), .cfg_wdata(8'd0),
    .lock(), .fast(), .low(), .go(), .oe(), .band(), .fine(), .str(), .dly(), .div_p(), .cfg_rdata(reader_rdata),
    .finished(reader_finished)
  );

  always #HALF_PERIOD refc = ~refc;

  // refs 2.6 ns after refc, high for half a cycle
  always @(posedge refc) begin
    #2600 refs = 1'b1;
    #HALF_PERIOD refs = 1'b0;
  end

  // the ring, with one extra falling edge when asked
  always begin
    #RING_HALF;
    if (run) r5 = ~r5;
  end

  always @(posedge extra) begin
    #300 r5 = 1'b0;
    #100 r5 = 1'b1;
  end

  `include "check.svh"

  function automatic logic [4:0] gray(input int value);
    return 5'(value) ^ (5'(value) >> 1);
  endfunction

  task automatic check_read_back();
    int log_file, time_read, entry, address, value, reads;
    int expected [3];
    string kind;
    reads = 0;
    log_file = $fopen("tb_model_logic_reader.events", "r");
    while (!$feof(log_file)) begin
      if ($fscanf(log_file, "%s", kind) != 1)
        break;
      if (kind == "read" && $fscanf(log_file, "%d %d %d %d", time_read, entry, address, value) == 4) begin
        expected = '{entry + 2, ((entry + 1) * 1000 + 128) / 256, entry + 16};
        check(value == expected[address - 4], $sformatf("entry %0d address %0d reads %0d, not %0d", entry, address,
                                                        value, expected[address - 4]));
        reads++;
      end else begin
        void'($fgets(kind, log_file));
      end
    end
    $fclose(log_file);
    check(reads == 24, $sformatf("%0d table reads, not 24", reads));
  endtask

  initial begin
    #(5 * HALF_PERIOD);
    rst_n = 1'b1;

    // the table and the calibration flag are loaded as the reset is released
    repeat (4) @(posedge refc);
    #1;
    check(wrapper.logic_core.entries.band[7] == 4'd9 && wrapper.logic_core.entries.word[0] == 14'd1000
          && wrapper.logic_core.entries.dly[3] == 6'd19, "table not loaded");
    check(wrapper.logic_core.cal_done && cfg_rdata[2], "STATUS does not read calibration done");

    // ten ring cycles a reference cycle read as ten, in Gray code
    run = 1'b1;
    repeat (6) @(posedge refc);
    #1;
    check(wrapper.count == gray(10), $sformatf("count %b, not Gray 10", wrapper.count));

    // an extra cycle in one window reads eleven, and the next window ten again
    @(negedge refc);
    extra = 1'b1;
    repeat (2) @(posedge refc);
    #1;
    check(wrapper.count == gray(11), $sformatf("count %b after an extra cycle, not Gray 11", wrapper.count));
    extra = 1'b0;
    @(posedge refc);
    #1;
    check(wrapper.count == gray(10), $sformatf("count %b a window later, not Gray 10", wrapper.count));

    // a stopped ring holds the last read
    run = 1'b0;
    repeat (3) @(posedge refc);
    #1;
    check(wrapper.count == gray(10), "the read changed while the ring was stopped");

    // the reader's log holds TBAND, TFINE and TDLY of every entry, as loaded
    wait (reader_finished === 1'b1);
    check_read_back();

    $display("tb_model_logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
