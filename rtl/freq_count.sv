// Ring-cycle counter reader

`timescale 1ps/1ps

module freq_count (
  input  logic        refc,
  input  logic        rst_n,
  input  logic [4:0]  count,
  input  logic        start,
  input  logic        long_count,
  output logic [4:0]  cycles,
  output logic [4:0]  reading,
  output logic        busy,
  output logic        done,
  output logic [10:0] total
);

  logic [4:0] gray;
  logic [5:0] remaining;
  logic [10:0] sum;

  // register the Gray read
  // The counter holds its read steady across every refc rising edge, so one
  // flop takes it without a synchroniser.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n)
      gray <= 5'd0;
    else
      gray <= count;
  end

  // decode Gray to binary, the held read and the present one
  function automatic logic [4:0] binary(input logic [4:0] code);
    return {code[4], code[4] ^ code[3], ^code[4:2], ^code[4:1], ^code[4:0]};
  endfunction

  assign cycles  = binary(gray);
  assign reading = binary(count);

  // accumulate 32 or 64 reads
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      remaining <= 6'd0;
      sum       <= 11'd0;
      total     <= 11'd0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        remaining <= long_count ? 6'd63 : 6'd31;
        sum       <= 11'd0;
      end else if (busy) begin
        sum       <= sum + {6'd0, cycles};
        remaining <= remaining - 6'd1;
        if (remaining == 6'd0) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          total <= sum + {6'd0, cycles};
        end
      end
    end
  end

endmodule
