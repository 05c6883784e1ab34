// Fine code delta-sigma modulator

`timescale 1ps/1ps

module dsm #(
  parameter logic [13:0] PRESET_WORD = 14'd8192
) (
  input  logic        refc,
  input  logic        rst_n,
  input  logic [13:0] word,
  output logic [5:0]  fine
);

  logic [5:0] whole;
  logic [7:0] fraction;
  logic [7:0] first;
  logic [7:0] second;
  logic       carry_held;

  logic [7:0] first_residue;
  logic [7:0] second_residue;
  logic       first_carry;
  logic       second_carry;
  logic [5:0] mash_code;

  logic       hold;
  logic       edge_code;
  logic [5:0] fine_next;

  assign whole    = word[13:8];
  assign fraction = word[7:0];

  // run both accumulators
  assign {first_carry, first_residue}   = {1'b0, first} + {1'b0, fraction};
  assign {second_carry, second_residue} = {1'b0, second} + {1'b0, first_residue};
  assign mash_code = whole + {5'd0, first_carry} + {5'd0, second_carry} - {5'd0, carry_held};

  // choose the modulator order
  // MASH 1-1 spans whole-1 .. whole+2. Codes 0 and 62 fall back to the first
  // stage alone (whole .. whole+1), and code 63 holds 63, so the output never
  // wraps. A zero fraction freezes both stages, so the code is steady and no
  // residue is lost.
  always_comb begin
    hold      = (fraction == 8'd0) || (whole == 6'd63);
    edge_code = (whole == 6'd0) || (whole == 6'd62);
    if (hold)
      fine_next = whole;
    else if (edge_code)
      fine_next = whole + {5'd0, first_carry};
    else
      fine_next = mash_code;
  end

  // register the code
  // The first accumulator starts at half scale, so a short average rounds
  // the fraction instead of truncating it.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      first      <= 8'd128;
      second     <= 8'd128;
      carry_held <= 1'b0;
      fine       <= PRESET_WORD[13:8];
    end else begin
      fine <= fine_next;
      if (!hold) begin
        first <= first_residue;
        if (!edge_code) begin
          second     <= second_residue;
          carry_held <= second_carry;
        end
      end
    end
  end

endmodule
