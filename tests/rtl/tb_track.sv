// Tracking top testbench

`timescale 1ps/1ps

module tb_track;

  localparam int HALF_PERIOD = 10000;
  localparam logic [13:0] PRESET_WORD = 14'd20 * 14'd256;
  localparam logic [5:0] PRESET_DLY = 6'd9;

  logic refc = 1'b0;
  logic rst_n;
  logic ftl_en = 1'b0;
  logic align_en = 1'b0;
  logic early = 1'b0;
  logic lag = 1'b0;
  logic [5:0] fine;
  logic [5:0] dly;
  int passed = 0;
  int failed = 0;
  int seed = 5;

  molinj_track #(.PRESET_WORD(PRESET_WORD), .PRESET_DLY(PRESET_DLY)) track (
    .refc(refc), .rst_n(rst_n), .ftl_en(ftl_en), .align_en(align_en),
    .early(early), .lag(lag), .fine(fine), .dly(dly)
  );

  always #HALF_PERIOD refc = ~refc;

  `include "check.svh"

  initial begin
    bit known;
    int sum;
    int word_sum;
    int first_change;

    $display("tb_track: outputs known during reset");
    rst_n = 1'b1;
    #100;
    rst_n = 1'b0;
    #1;
    check(!($isunknown(fine) || $isunknown(dly)), "no X or Z at the start of reset");
    check(fine === PRESET_WORD[13:8] && dly === PRESET_DLY, "outputs equal the presets");
    known = 1'b1;
    for (int i = 0; i < 4; i++) begin
      @(posedge refc);
      #1;
      known &= !($isunknown(fine) || $isunknown(dly)) && fine === PRESET_WORD[13:8] && dly === PRESET_DLY;
    end
    check(known, "outputs stay at the presets while reset is held");

    $display("tb_track: outputs known after reset with random decisions");
    @(negedge refc);
    rst_n = 1'b1;
    known = 1'b1;
    for (int i = 0; i < 4000; i++) begin
      @(negedge refc);
      known &= !($isunknown(fine) || $isunknown(dly));
      early = $urandom(seed) % 2;
      lag = $urandom(seed) % 2;
      if (i % 500 == 0) begin
        ftl_en = ~ftl_en;
        align_en = ~align_en;
      end
      @(posedge refc);
      #1;
      known &= !($isunknown(fine) || $isunknown(dly));
    end
    check(known, "no X or Z on fine or dly in 4000 cycles after reset");

    $display("tb_track: first fine change four edges after reset");
    rst_n = 1'b0;
    ftl_en = 1'b0;
    align_en = 1'b0;
    early = 1'b0;
    lag = 1'b1;
    #(4 * HALF_PERIOD);
    @(negedge refc);
    rst_n = 1'b1;
    ftl_en = 1'b1;
    align_en = 1'b1;
    first_change = 0;
    for (int edge_count = 1; edge_count <= 12; edge_count++) begin
      @(posedge refc);
      #1;
      if (first_change == 0 && fine !== PRESET_WORD[13:8])
        first_change = edge_count;
    end
    check(first_change == 4, $sformatf("fine first moves on edge 4 after reset, saw %0d", first_change));
    check(dly === PRESET_DLY + 6'd1, "dly steps up once in 12 edges of lag high");

    $display("tb_track: fine follows the word while early stays low");
    for (int i = 0; i < 10 * 256; i++)
      @(posedge refc);
    sum = 0;
    word_sum = 0;
    for (int i = 0; i < 256; i++) begin
      @(negedge refc);
      word_sum += track.word;
      @(posedge refc);
      #1;
      sum += fine;
    end
    $display("tb_track: average fine %0d/256 LSB, average word %0d/65536 LSB", sum, word_sum);
    check(track.word > PRESET_WORD + 14'd2800, "the word kept stepping up");
    check(256 * sum - word_sum >= -512 && 256 * sum - word_sum <= 512,
          "average fine matches the average word within 2/256 LSB over the window");

    $display("tb_track: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "tb_track failed");
    $finish(0);
  end

endmodule
