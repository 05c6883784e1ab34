// Calibration table

`timescale 1ps/1ps

module cal_table (
  input  logic        refc,
  input  logic        rst_n,
  input  logic        write,
  input  logic [2:0]  write_entry,
  input  logic        write_failed,
  input  logic        write_park_oe,
  input  logic [3:0]  write_band,
  input  logic [13:0] write_word,
  input  logic [4:0]  write_dly,
  input  logic [13:0] write_step_up,
  input  logic [13:0] write_step_down,
  input  logic [2:0]  read_entry,
  output logic        read_failed,
  output logic        read_park_oe,
  output logic [3:0]  read_band,
  output logic [13:0] read_word,
  output logic [4:0]  read_dly,
  output logic [13:0] read_step_up,
  output logic [13:0] read_step_down,
  input  logic [2:0]  present_entry,
  output logic        present_failed,
  output logic [3:0]  present_band,
  output logic [13:0] present_word,
  output logic [13:0] present_step_up,
  output logic [13:0] present_step_down,
  input  logic [2:0]  view_entry,
  output logic [3:0]  view_band,
  output logic [13:0] view_word,
  output logic [4:0]  view_dly
);

  logic        failed    [8];
  logic        park_oe   [8];
  logic [3:0]  band      [8];
  logic [13:0] word      [8];
  logic [4:0]  dly       [8];
  logic [13:0] step_up   [8];
  logic [13:0] step_down [8];

  // store one entry
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      for (int entry = 0; entry < 8; entry++) begin
        failed[entry]    <= 1'b0;
        park_oe[entry]   <= 1'b0;
        band[entry]      <= 4'd0;
        word[entry]      <= 14'd0;
        dly[entry]       <= 5'd16;
        step_up[entry]   <= 14'd0;
        step_down[entry] <= 14'd0;
      end
    end else if (write) begin
      failed[write_entry]    <= write_failed;
      park_oe[write_entry]   <= write_park_oe;
      band[write_entry]      <= write_band;
      word[write_entry]      <= write_word;
      dly[write_entry]       <= write_dly;
      step_up[write_entry]   <= write_step_up;
      step_down[write_entry] <= write_step_down;
    end
  end

  // read the requested, present and viewed entries
  assign read_failed    = failed[read_entry];
  assign read_park_oe   = park_oe[read_entry];
  assign read_band      = band[read_entry];
  assign read_word      = word[read_entry];
  assign read_dly       = dly[read_entry];
  assign read_step_up   = step_up[read_entry];
  assign read_step_down = step_down[read_entry];
  assign present_failed    = failed[present_entry];
  assign present_band      = band[present_entry];
  assign present_word      = word[present_entry];
  assign present_step_up   = step_up[present_entry];
  assign present_step_down = step_down[present_entry];
  assign view_band      = band[view_entry];
  assign view_word      = word[view_entry];
  assign view_dly       = dly[view_entry];

endmodule
