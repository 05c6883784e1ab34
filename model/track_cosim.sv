// Tracking logic for Verilator

`timescale 1ps/1ps

module track_cosim (
  input  logic [5:0]  inputs,
  output logic [10:0] outputs
);

  // pins in the order of the deck's d_cosim instance
  logic       refc, rst_n, ftl_en, align_en, early, lag;
  logic [5:0] fine;
  logic [4:0] dly;

  assign {refc, rst_n, ftl_en, align_en, early, lag} = inputs;
  assign outputs = {fine, dly};

  molinj_track track (
    .refc     (refc),
    .rst_n    (rst_n),
    .ftl_en   (ftl_en),
    .align_en (align_en),
    .early    (early),
    .lag      (lag),
    .fine     (fine),
    .dly      (dly)
  );

  // load the run's presets in reset
  // molinj_track takes its presets as parameters, which one build cannot vary. Each refc edge taken
  // with rst_n low, where the reset loads the presets, holds the registers at the run's own until
  // rst_n rises, and they keep those values from there. The plusargs are +preset_word:N and
  // +preset_dly:N.
  int preset_word = 8192;
  int preset_dly = 16;

  initial begin
    void'($value$plusargs("preset_word:%d", preset_word));
    void'($value$plusargs("preset_dly:%d", preset_dly));
  end

  always @(posedge refc) begin
    if (!rst_n) begin
      force track.frequency.word = 14'(preset_word);
      force track.modulator.fine = 6'(preset_word >> 8);
      force track.alignment.dly = 5'(preset_dly);
    end
  end

  always @(posedge rst_n) begin
    release track.frequency.word;
    release track.modulator.fine;
    release track.alignment.dly;
  end

endmodule
