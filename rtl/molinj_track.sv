// Tracking loops for co-simulation

`timescale 1ps/1ps

module molinj_track #(
  parameter logic [13:0] PRESET_WORD = 14'd8192,
  parameter logic [5:0]  PRESET_DLY  = 6'd32,
  parameter int          DEAD_BAND   = 8
) (
  input        refc,
  input        rst_n,
  input        ftl_en,
  input        align_en,
  input        early,
  input        lag,
  output [5:0] fine,
  output [5:0] dly
);

  logic [13:0] word;

  // frequency tracking
  ftl #(.PRESET_WORD(PRESET_WORD)) frequency (
    .refc   (refc),
    .rst_n  (rst_n),
    .enable (ftl_en),
    .early  (early),
    .word   (word)
  );

  dsm #(.PRESET_WORD(PRESET_WORD)) modulator (
    .refc  (refc),
    .rst_n (rst_n),
    .word  (word),
    .fine  (fine)
  );

  // alignment
  align #(.PRESET_DLY(PRESET_DLY), .DEAD_BAND(DEAD_BAND)) alignment (
    .refc   (refc),
    .rst_n  (rst_n),
    .enable (align_en),
    .lag    (lag),
    .dly    (dly)
  );

endmodule
