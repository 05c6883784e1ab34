// Kit clock gate, simulation model

`timescale 1ps/1ps

module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  // pass GATE while CLK is low
  always_latch begin
    if (!CLK)
      enable = GATE;
  end

  assign GCLK = CLK && enable;

endmodule
