// Loop model logic for Verilator

`timescale 1ps/1ps

module model_cosim (
  input  logic [24:0] inputs,
  output logic [35:0] outputs
);

  // pins in the order of the deck's d_cosim instance
  logic       refc, rst_n, standby, cfg_write, r5, refs, run, early, lag;
  logic [3:0] ratio, cfg_addr;
  logic [7:0] cfg_wdata;
  logic       lock, fast, low, go, oe, finished;
  logic [3:0] band, str;
  logic [5:0] fine;
  logic [4:0] dly;
  logic [2:0] div_p;
  logic [7:0] cfg_rdata;

  assign {refc, rst_n, standby, cfg_write, r5, refs, run, early, lag, ratio, cfg_addr, cfg_wdata} = inputs;
  assign outputs = {lock, fast, low, go, oe, band, fine, str, dly, div_p, cfg_rdata, finished};

  model_logic logic_model (
    .refc      (refc),
    .rst_n     (rst_n),
    .standby   (standby),
    .cfg_write (cfg_write),
    .r5        (r5),
    .refs      (refs),
    .run       (run),
    .early     (early),
    .lag       (lag),
    .ratio     (ratio),
    .cfg_addr  (cfg_addr),
    .cfg_wdata (cfg_wdata),
    .lock      (lock),
    .fast      (fast),
    .low       (low),
    .go        (go),
    .oe        (oe),
    .band      (band),
    .fine      (fine),
    .str       (str),
    .dly       (dly),
    .div_p     (div_p),
    .cfg_rdata (cfg_rdata),
    .finished  (finished)
  );

  // start the reset synchroniser released
  // Icarus starts every flop at X, and the synchroniser's output falling from X to 0 on the first
  // refc edge with rst_n low resets the flops behind it. Verilator starts them at 0, where that edge
  // would be lost and the registers would never take their reset values.
  initial logic_model.logic_core.reset.rst_sync_n = 1'b1;

endmodule
