// Reset test of the logic

`timescale 1ps/1ps

module tb_reset;

  logic       refc = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] cfg_rdata;
  logic       lock, fast, low, go, oe;
  logic [3:0] band, str;
  logic [5:0] fine;
  logic [5:0] dly;
  logic [2:0] div_p;
  int unknown;

  molinj_logic dut (
    .refc      (refc),
    .rst_n     (rst_n),
    .ratio     (4'd12),
    .standby   (1'b0),
    .cfg_addr  (4'd2),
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
    .early     (1'b0),
    .lag       (1'b0),
    .count     (5'd0),
    .fdiv      (1'b0)
  );

  always #10000 refc = !refc;

  // count outputs with any bit X or Z
  task automatic check(input string when);
    int found;
    found = 0;
    found += $isunknown(cfg_rdata);
    found += $isunknown(lock);
    found += $isunknown(band);
    found += $isunknown(fine);
    found += $isunknown(fast);
    found += $isunknown(low);
    found += $isunknown(str);
    found += $isunknown(dly);
    found += $isunknown(go);
    found += $isunknown(oe);
    found += $isunknown(div_p);
    $display("reset test %s: %0d unknown outputs (cfg_rdata %b lock %b band %b fine %b fast %b low %b str %b dly %b go %b oe %b div_p %b)",
             when, found, cfg_rdata, lock, band, fine, fast, low, str, dly, go, oe, div_p);
    unknown += found;
  endtask

  initial begin
    unknown = 0;
    repeat (3) @(posedge refc);
    #100;
    check("in reset");
    #5000;
    rst_n = 1'b1;
    repeat (3) @(posedge refc);
    #100;
    check("after release");
    $display("reset unknown outputs %0d", unknown);
    $finish;
  end

endmodule
