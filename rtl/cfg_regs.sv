// Register block

`timescale 1ps/1ps

module cfg_regs #(
  parameter logic [3:0] DEFAULT_STRENGTH = 4'd8
) (
  input  logic        refc,
  input  logic        rst_n,
  input  logic [3:0]  cfg_addr,
  input  logic [7:0]  cfg_wdata,
  input  logic        cfg_write,
  output logic [7:0]  cfg_rdata,
  input  logic        lock,
  input  logic        lost,
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic        ratio_error,
  input  logic [2:0]  state,
  input  logic [3:0]  view_band,
  input  logic [13:0] view_word,
  input  logic [5:0]  view_dly,
  input  logic        view_stopped,
  input  logic [5:0]  trim,
  input  logic        trim_stopped,
  input  logic [5:0]  code,
  input  logic [10:0] frequency_count,
  output logic        enable,
  output logic        start_cal,
  output logic        ftl_enable,
  output logic        align_enable,
  output logic        inj_enable,
  output logic [3:0]  strength,
  output logic [2:0]  table_select,
  output logic        override,
  output logic [3:0]  override_band,
  output logic [5:0]  override_fine
);

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] INJ    = 4'd1;
  localparam logic [3:0] STATUS = 4'd2;
  localparam logic [3:0] TSEL   = 4'd3;
  localparam logic [3:0] TBAND  = 4'd4;
  localparam logic [3:0] TFINE  = 4'd5;
  localparam logic [3:0] TDLY   = 4'd6;
  localparam logic [3:0] CODE   = 4'd7;
  localparam logic [3:0] OVR    = 4'd8;
  localparam logic [3:0] OBAND  = 4'd9;
  localparam logic [3:0] OFINE  = 4'd10;
  localparam logic [3:0] FCNTL  = 4'd11;
  localparam logic [3:0] FCNTH  = 4'd12;
  localparam logic [3:0] TRIM   = 4'd13;

  logic lost_sticky;
  logic ratio_sticky;
  logic [6:0] rounded;
  logic [5:0] view_code;
  logic [7:0] count_low;
  logic [2:0] count_high;
  logic       write_clock;
  logic [7:0] read_value;

  // round the stored word to a code
  assign rounded   = {1'b0, view_word[13:8]} + {6'd0, view_word[7]};
  assign view_code = rounded[6] ? 6'd63 : rounded[5:0];

  // clock the registers only when one can change
  sky130_fd_sc_hd__dlclkp_1 write_gate (
    .CLK  (refc),
    .GATE (cfg_write || start_cal || lost || ratio_error),
    .GCLK (write_clock)
  );

  // write the control registers
  // STATUS bits 1 and 4 are sticky and cleared by writing 1.
  always_ff @(posedge write_clock or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      start_cal     <= 1'b0;
      ftl_enable    <= 1'b1;
      align_enable  <= 1'b1;
      inj_enable    <= 1'b1;
      strength      <= DEFAULT_STRENGTH;
      table_select  <= 3'd0;
      override      <= 1'b0;
      override_band <= 4'd0;
      override_fine <= 6'd32;
      lost_sticky   <= 1'b0;
      ratio_sticky  <= 1'b0;
    end else begin
      start_cal <= 1'b0;
      if (cfg_write) begin
        case (cfg_addr)
          CTRL: begin
            enable       <= cfg_wdata[0];
            start_cal    <= cfg_wdata[1];
            ftl_enable   <= cfg_wdata[2];
            align_enable <= cfg_wdata[3];
            inj_enable   <= cfg_wdata[4];
          end
          INJ:   strength      <= cfg_wdata[3:0];
          TSEL:  table_select  <= cfg_wdata[2:0];
          OVR:   override      <= cfg_wdata[0];
          OBAND: override_band <= cfg_wdata[3:0];
          OFINE: override_fine <= cfg_wdata[5:0];
          default: ;
        endcase
      end
      if (lost)
        lost_sticky <= 1'b1;
      else if (cfg_write && cfg_addr == STATUS && cfg_wdata[1])
        lost_sticky <= 1'b0;
      if (ratio_error)
        ratio_sticky <= 1'b1;
      else if (cfg_write && cfg_addr == STATUS && cfg_wdata[4])
        ratio_sticky <= 1'b0;
    end
  end

  assign count_low  = frequency_count[7:0];
  assign count_high = frequency_count[10:8];

  // read back
  always_comb begin
    case (cfg_addr)
      CTRL:    read_value = {3'd0, inj_enable, align_enable, ftl_enable, 1'b0, enable};
      INJ:     read_value = {4'd0, strength};
      STATUS:  read_value = {state, ratio_sticky, cal_failed, cal_done, lost_sticky, lock};
      TSEL:    read_value = {5'd0, table_select};
      TBAND:   read_value = {4'd0, view_band};
      TFINE:   read_value = {2'd0, view_code};
      TDLY:    read_value = {1'b0, view_stopped, view_dly};
      CODE:    read_value = {2'd0, code};
      OVR:     read_value = {7'd0, override};
      OBAND:   read_value = {4'd0, override_band};
      OFINE:   read_value = {2'd0, override_fine};
      FCNTL:   read_value = count_low;
      FCNTH:   read_value = {5'd0, count_high};
      TRIM:    read_value = {1'b0, trim_stopped, trim};
      default: read_value = 8'd0;
    endcase
  end

  // register the read data
  // cfg_rdata shows the register addressed at the edge before, so the tile
  // has a whole cycle on either side of this port. These eight flops stay
  // on refc in standby with the rest of the port.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n)
      cfg_rdata <= 8'd0;
    else
      cfg_rdata <= read_value;
  end

endmodule
