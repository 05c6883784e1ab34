// Frequency-tracking integrator with acquisition gear

`timescale 1ps/1ps

module ftl_gear #(
  parameter logic [13:0] PRESET_WORD = 14'd8192,
  parameter int          GEAR_CYCLES = 12,
  parameter logic [13:0] SLIP_STEP   = 14'd64
) (
  input  logic        refc,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        load,
  input  logic [13:0] load_word,
  input  logic [3:0]  load_gear,
  input  logic        early,
  input  logic        slip_slow,
  input  logic        slip_fast,
  output logic [13:0] word,
  output logic [3:0]  gear,
  output logic        balanced,
  output logic        mixed,
  output logic        crossed
);

  localparam logic [13:0] WORD_MAX = 14'h3fff;
  localparam int DWELL_BITS = $clog2(GEAR_CYCLES + 1);

  logic early_meta;
  logic early_sync;
  logic [1:0] filled;
  logic [DWELL_BITS-1:0] dwell;
  logic [13:0] step;
  logic [1:0] masked;
  logic [3:0] decisions;
  logic [2:0] heard;
  logic [3:0] since_early;
  logic [3:0] since_late;
  logic reversal;
  logic counted;
  logic unmasked;
  logic reversed;
  logic slip_taken;
  logic slipping;
  logic slip_fast_held;
  logic [DWELL_BITS-1:0] slip_age;

  assign step = 14'd1 << gear;

  // resample early
  // Loading or freezing the loop empties the resampling flops, so a decision
  // taken on a stopped ring never moves the word.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      early_meta <= 1'b0;
      early_sync <= 1'b0;
      filled     <= 2'b00;
    end else begin
      early_meta <= early;
      early_sync <= early_meta;
      if (load || !enable)
        filled <= 2'b00;
      else
        filled <= {filled[0], 1'b1};
    end
  end

  // keep the last four decisions since the load, and the age of each kind
  // The loop is balanced once the four hold two of each, so the edge has
  // crossed the early sampler's instant and come back, and mixed while each
  // kind was decided within the last 15.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      decisions   <= 4'd0;
      heard       <= 3'd0;
      since_early <= 4'd15;
      since_late  <= 4'd15;
    end else if (load || !enable) begin
      heard       <= 3'd0;
      since_early <= 4'd15;
      since_late  <= 4'd15;
    end else if (filled[1]) begin
      decisions <= {decisions[2:0], early_sync};
      if (heard != 3'd4)
        heard <= heard + 3'd1;
      since_early <= early_sync ? 4'd0 : (since_early == 4'd15 ? 4'd15 : since_early + 4'd1);
      since_late  <= !early_sync ? 4'd0 : (since_late == 4'd15 ? 4'd15 : since_late + 4'd1);
    end
  end

  assign reversal = heard != 3'd0 && early_sync != decisions[0];
  assign mixed    = since_early != 4'd15 && since_late != 4'd15;
  assign balanced = heard == 3'd4
                    && 3'(decisions[0]) + 3'(decisions[1]) + 3'(decisions[2]) + 3'(decisions[3]) == 3'd2;

  // count a reversal only between two unmasked decisions, slips aside
  // The restart after a load lands late on purpose, so the masked decisions
  // read the restart and not the word. A slipped edge reads the wrong side
  // of the early sampler until the ring's own error carries it back, so
  // neither reversal around a slip says anything about the word.
  assign slip_taken = gear != 4'd0 && masked == 2'd0 && (slip_fast || slip_slow);
  assign counted    = reversal && unmasked && !slipping;

  // ride out a slip until early reads the slipping ring's side again
  // The counter reads a cycle one edge ahead of its resampled early
  // decision, so the first decision after the slip is passed over. The
  // ride ends after GEAR_CYCLES decisions at most, because the slip step
  // alone can bring the word onto its target with the edge left on the
  // wrong side.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      slipping       <= 1'b0;
      slip_fast_held <= 1'b0;
      slip_age       <= '0;
    end else if (load || !enable) begin
      slipping <= 1'b0;
    end else if (filled[1]) begin
      if (slip_taken) begin
        slipping       <= 1'b1;
        slip_fast_held <= slip_fast;
        slip_age       <= '0;
      end else if (slipping) begin
        slip_age <= slip_age + 1'b1;
        if ((slip_age != '0 && early_sync == slip_fast_held) || slip_age == DWELL_BITS'(GEAR_CYCLES - 1))
          slipping <= 1'b0;
      end
    end
  end

  // step the word, halving the step on a schedule
  // After a load the first gear slews until the decisions first reverse.
  // From then each gear is held for dwells of GEAR_CYCLES decisions, about
  // twice the loop's delay through the resampling flops, the modulator and
  // the fine pole, so the word is within reach of the next, smaller step
  // before it is taken. A gear drops only at the end of a dwell that held a
  // reversal, so a word still slewing one way keeps its step. In acquisition
  // a slipped cycle on the counter outranks the early sampler, whose
  // decisions mean nothing while the ring slips, and restarts the dwell.
  // The word then holds through the ride, because stepping on the wrong
  // side undid up to 1.5 codes of a slew in calibration.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      word     <= PRESET_WORD;
      gear     <= 4'd0;
      dwell    <= '0;
      masked   <= 2'd0;
      unmasked <= 1'b0;
      crossed  <= 1'b0;
      reversed <= 1'b0;
    end else if (load) begin
      word     <= load_word;
      gear     <= load_gear;
      dwell    <= '0;
      masked   <= 2'd3;
      unmasked <= 1'b0;
      crossed  <= 1'b0;
      reversed <= 1'b0;
    end else if (enable && filled[1]) begin
      if (masked != 2'd0)
        masked <= masked - 2'd1;
      else
        unmasked <= 1'b1;
      if (slip_taken && slip_fast) begin
        word  <= (word > SLIP_STEP) ? word - SLIP_STEP : 14'd0;
        dwell <= '0;
      end else if (slip_taken) begin
        word  <= (WORD_MAX - word > SLIP_STEP) ? word + SLIP_STEP : WORD_MAX;
        dwell <= '0;
      end else if (!slipping) begin
        if (early_sync)
          word <= (word > step) ? word - step : 14'd0;
        else
          word <= (WORD_MAX - word > step) ? word + step : WORD_MAX;
      end
      if (counted)
        crossed <= 1'b1;
      if (slip_taken) begin
        reversed <= 1'b0;
      end else if (gear != 4'd0 && (crossed || counted)) begin
        if (dwell == DWELL_BITS'(GEAR_CYCLES - 1)) begin
          dwell    <= '0;
          reversed <= 1'b0;
          if (reversed || counted)
            gear <= gear - 4'd1;
        end else begin
          dwell <= dwell + 1'b1;
          if (counted)
            reversed <= 1'b1;
        end
      end
    end
  end

endmodule
