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
  input  logic [5:0]  write_dly,
  input  logic [13:0] write_step_up,
  input  logic [13:0] write_step_down,
  input  logic [2:0]  read_entry,
  output logic        read_failed,
  output logic        read_park_oe,
  output logic [3:0]  read_band,
  output logic [13:0] read_word,
  output logic [5:0]  read_dly,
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
  output logic [5:0]  view_dly,
  output logic        view_stopped
);

  localparam int ROW_BITS = 54;

  logic        present_park_oe, view_failed, view_park_oe;
  logic [5:0]  present_dly;
  logic [13:0] view_step_up, view_step_down;

  logic [ROW_BITS-1:0] rows [8];
  logic                failed    [8];
  logic                park_oe   [8];
  logic [3:0]          band      [8];
  logic [13:0]         word      [8];
  logic [5:0]          dly       [8];
  logic [13:0]         step_up   [8];
  logic [13:0]         step_down [8];

  // store one entry
  // Each entry's flops are clocked only on a write to it, through its own
  // clock gate, so they need no enable and take no clock power otherwise.
  for (genvar entry = 0; entry < 8; entry++) begin : slot
    logic clock;
    logic [ROW_BITS-1:0] stored;

    sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK  (refc),
      .GATE (write && write_entry == 3'(entry)),
      .GCLK (clock)
    );

    always_ff @(posedge clock or negedge rst_n) begin
      if (!rst_n)
        stored <= {1'b0, 1'b0, 4'd0, 14'd0, 6'd32, 14'd0, 14'd0};
      else
        stored <= {write_failed, write_park_oe, write_band, write_word, write_dly, write_step_up, write_step_down};
    end

    assign rows[entry] = stored;
    assign {failed[entry], park_oe[entry], band[entry], word[entry], dly[entry], step_up[entry], step_down[entry]}
           = stored;
  end

  // read the requested, present and viewed entries
  // A calibrated entry stores its trim's end stop as park_oe low.
  assign {read_failed, read_park_oe, read_band, read_word, read_dly, read_step_up, read_step_down} = rows[read_entry];
  assign {present_failed, present_park_oe, present_band, present_word, present_dly, present_step_up, present_step_down}
         = rows[present_entry];
  assign {view_failed, view_park_oe, view_band, view_word, view_dly, view_step_up, view_step_down} = rows[view_entry];
  assign view_stopped = !view_failed && !view_park_oe;

endmodule
