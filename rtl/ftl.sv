// Frequency-tracking integrator

`timescale 1ps/1ps

module ftl #(
  parameter logic [13:0] PRESET_WORD = 14'd8192
) (
  input  logic        refc,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        early,
  output logic [13:0] word
);

  localparam logic [13:0] WORD_MAX = 14'h3fff;

  logic early_meta;
  logic early_sync;
  logic [1:0] filled;

  // resample early
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      early_meta <= 1'b0;
      early_sync <= 1'b0;
      filled     <= 2'b00;
    end else begin
      early_meta <= early;
      early_sync <= early_meta;
      filled     <= {filled[0], 1'b1};
    end
  end

  // step one fine LSB/256
  // The word waits until both resampling flops hold a real decision, so the
  // reset value of the synchroniser never moves it.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      word <= PRESET_WORD;
    end else if (enable && filled[1]) begin
      if (early_sync) begin
        if (word != 14'd0)
          word <= word - 14'd1;
      end else begin
        if (word != WORD_MAX)
          word <= word + 14'd1;
      end
    end
  end

endmodule
