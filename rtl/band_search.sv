// Band search and band step measurement

`timescale 1ps/1ps

module band_search #(
  parameter int SETTLE_CYCLES = 2
) (
  input  logic        refc,
  input  logic        rst_n,
  input  logic        abort,
  input  logic        start_full,
  input  logic        start_fine,
  input  logic        hint_valid,
  input  logic [3:0]  hint_band,
  input  logic        reuse_valid,
  input  logic [13:0] hint_step_up,
  input  logic [13:0] hint_step_down,
  input  logic [3:0]  ratio,
  input  logic [3:0]  band_in,
  input  logic        meas_busy,
  input  logic        meas_done,
  input  logic [10:0] meas_total,
  output logic        meas_start,
  output logic        meas_long,
  output logic        active,
  output logic [3:0]  band,
  output logic [5:0]  fine,
  output logic        fast,
  output logic        done,
  output logic        ok,
  output logic [13:0] word,
  output logic [13:0] step_up,
  output logic [13:0] step_down,
  output logic [13:0] park_word,
  output logic        park_oe,
  input  logic        scale_start,
  input  logic [12:0] scale_value,
  input  logic [12:0] scale_to,
  input  logic [12:0] scale_from,
  output logic        scale_done,
  output logic [14:0] scale_result
);

  typedef enum logic [3:0] {
    IDLE, SAR, WALK, FINE_LOW, FINE_HIGH, BAND_UP, BAND_DOWN,
    DIVIDE_WORD, DIVIDE_UP, DIVIDE_DOWN, FINISH
  } phase_t;

  localparam logic [13:0] PARK_MARGIN = 14'd512;
  localparam logic [13:0] WORD_MAX    = 14'h3fff;
  localparam logic [5:0]  FINE_MID    = 6'd32;

  phase_t phase;
  logic full;
  logic [1:0] bit_index;
  logic [3:0] sar;
  logic [3:0] sar_next;
  logic keep;
  logic measuring;
  logic counting;
  logic [2:0] settle;
  logic have_low;
  logic have_high;
  logic [3:0] low_band;
  logic [10:0] count_low;
  logic [10:0] count_high;
  logic [10:0] count_fine_low;
  logic [10:0] count_fine_high;
  logic [10:0] count_up;
  logic [10:0] count_down;
  logic [10:0] target_short;
  logic [10:0] target_long;
  logic fail_low;
  logic fail_high;
  logic reuse;
  logic need_up;
  logic need_down;
  logic up_held;
  logic need_down_held;

  logic [12:0] upper;
  logic [12:0] lower;
  logic [12:0] difference;
  logic [12:0] span_sum;
  logic [12:0] span_difference;
  logic [31:0] top_product;
  logic [32:0] bottom_product;
  logic [39:0] numerator;
  logic [25:0] denominator;
  logic scaling;
  logic [12:0] factor;
  logic [12:0] multiplier;
  logic multiply_start;
  logic top_busy;
  logic top_done;
  logic bottom_busy;
  logic bottom_done;
  logic divide_start;
  logic divide_busy;
  logic divide_done;
  logic dividing;
  logic [14:0] quotient;
  logic [13:0] quotient_word;

  assign target_short  = {2'd0, ratio, 5'd0};
  assign target_long   = {1'd0, ratio, 6'd0};
  assign keep          = meas_total <= target_short;
  assign sar_next      = keep ? band : sar;
  assign active        = phase != IDLE;
  assign fast          = measuring && !counting && settle < 3'd2;
  assign meas_start    = measuring && !counting && settle == 3'(SETTLE_CYCLES) && !meas_busy;
  assign meas_long     = !(phase == SAR || phase == WALK);

  // reuse the steps of the ratio before when it used this band
  // A step measured from the band below is in that band's fine codes, which
  // differ from this band's unless every LSB is the same share of f.
  assign need_up   = !(reuse && hint_band == band);
  assign need_down = !(reuse && hint_band == band) && band != 4'd0;

  // pick the pair of counts of each division
  // Each result is 63 codes times a ratio of logarithms, ln(upper/lower)
  // over ln(fine 63/fine 0), with ln(a/b) taken as 2(a-b)/(a+b), which
  // holds a 40 % span to 1 %. The fine word aims 1.5 counts below N x M, so
  // the restart lands on the slow side, where injection can pull it in.
  always_comb begin
    case (phase)
      DIVIDE_UP: begin
        upper = {1'b0, count_up, 1'b0};
        lower = {1'b0, count_fine_low, 1'b0};
      end
      DIVIDE_DOWN: begin
        upper = {1'b0, count_fine_high, 1'b0};
        lower = {1'b0, count_down, 1'b0};
      end
      default: begin
        upper = {1'b0, target_long, 1'b0} - 13'd3;
        lower = {1'b0, count_fine_low, 1'b0};
      end
    endcase
  end

  assign difference      = (upper > lower) ? upper - lower : 13'd0;
  assign span_sum        = {1'b0, count_fine_high, 1'b0} + {1'b0, count_fine_low, 1'b0};
  assign span_difference = {1'b0, count_fine_high, 1'b0} - {1'b0, count_fine_low, 1'b0};
  assign quotient_word   = quotient[14] ? WORD_MAX : quotient[13:0];

  // lend the multipliers and divider to a ratio change
  // Outside a search they give scale_value x scale_to / scale_from, for the
  // sequencer's drift in the new entry's codes.
  assign factor       = scaling ? scale_value : difference;
  assign multiplier   = scaling ? scale_to : span_sum;
  assign scale_done   = scaling && divide_done;
  assign scale_result = quotient;

  // form both products, then divide
  // Each product is latched from registers and built one digit a cycle,
  // because a whole product in one cycle ran over 40 ns at the slow corner.
  // A word is 16128 codes of the fraction, 63 x 256, so the lifted product
  // times 256 is the numerator. A new product or an abort drops the one
  // under way, so a stale result never lands.
  code_multiply #(.A_BITS(13), .B_BITS(13)) top_multiplier (
    .refc    (refc),
    .rst_n   (rst_n),
    .clear   (abort),
    .start   (multiply_start),
    .lift    (!scaling),
    .a       (factor),
    .b       (multiplier),
    .busy    (top_busy),
    .done    (top_done),
    .product (top_product)
  );

  code_multiply #(.A_BITS(14), .B_BITS(13)) bottom_multiplier (
    .refc    (refc),
    .rst_n   (rst_n),
    .clear   (abort),
    .start   (multiply_start),
    .lift    (1'b0),
    .a       ({1'b0, upper} + {1'b0, lower}),
    .b       (span_difference),
    .busy    (bottom_busy),
    .done    (bottom_done),
    .product (bottom_product)
  );

  assign divide_start = top_done;
  assign numerator    = scaling ? {8'd0, top_product} : {top_product, 8'd0};
  assign denominator  = scaling ? {13'd0, scale_from} : bottom_product[25:0];

  code_divide #(.NUM_BITS(40), .DEN_BITS(26), .QUOTIENT_BITS(15)) divider (
    .refc        (refc),
    .rst_n       (rst_n),
    .clear       (abort || multiply_start),
    .start       (divide_start),
    .numerator   (numerator),
    .denominator (denominator),
    .busy        (divide_busy),
    .done        (divide_done),
    .quotient    (quotient)
  );

  // run the search
  // Each measurement loads its codes, holds fast for two cycles so the
  // filters settle, skips the reads that straddle the change and counts.
  always_ff @(posedge refc or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= IDLE;
      full            <= 1'b0;
      bit_index       <= 2'd3;
      sar             <= 4'd0;
      measuring       <= 1'b0;
      counting        <= 1'b0;
      settle          <= 3'd0;
      have_low        <= 1'b0;
      have_high       <= 1'b0;
      low_band        <= 4'd0;
      count_low       <= 11'd0;
      count_high      <= 11'd0;
      count_fine_low  <= 11'd0;
      count_fine_high <= 11'd0;
      count_up        <= 11'd0;
      count_down      <= 11'd0;
      band            <= 4'd0;
      fine            <= FINE_MID;
      done            <= 1'b0;
      ok              <= 1'b0;
      word            <= 14'd0;
      step_up         <= 14'd0;
      step_down       <= 14'd0;
      park_word       <= 14'd0;
      park_oe         <= 1'b0;
      multiply_start  <= 1'b0;
      dividing        <= 1'b0;
      scaling         <= 1'b0;
      fail_low        <= 1'b0;
      fail_high       <= 1'b0;
      reuse           <= 1'b0;
      up_held         <= 1'b0;
      need_down_held  <= 1'b0;
    end else begin
      done         <= 1'b0;
      multiply_start <= 1'b0;
      if (measuring && !counting && settle != 3'(SETTLE_CYCLES))
        settle <= settle + 3'd1;
      if (meas_start)
        counting <= 1'b1;
      if (meas_done) begin
        counting <= 1'b0;
        settle   <= 3'd0;
      end

      if (scale_start && phase == IDLE) begin
        scaling        <= 1'b1;
        multiply_start <= 1'b1;
      end else if (scaling && divide_done) begin
        scaling <= 1'b0;
      end

      if (abort) begin
        phase     <= IDLE;
        measuring <= 1'b0;
        dividing  <= 1'b0;
        scaling   <= 1'b0;
      end else case (phase)
        IDLE: begin
          have_low  <= 1'b0;
          have_high <= 1'b0;
          counting  <= 1'b0;
          settle    <= 3'd0;
          if (start_full) begin
            full      <= 1'b1;
            reuse     <= reuse_valid;
            measuring <= 1'b1;
            fine      <= FINE_MID;
            if (hint_valid) begin
              phase <= WALK;
              band  <= hint_band;
            end else begin
              phase     <= SAR;
              bit_index <= 2'd3;
              sar       <= 4'd0;
              band      <= 4'd8;
            end
          end else if (start_fine) begin
            phase     <= FINE_LOW;
            full      <= 1'b0;
            reuse     <= 1'b0;
            band      <= band_in;
            fine      <= 6'd0;
            measuring <= 1'b1;
          end
        end

        // keep each band bit whose middle code counts N x 32 or less
        SAR: if (meas_done) begin
          sar <= sar_next;
          if (keep) begin
            low_band  <= band;
            count_low <= meas_total;
            have_low  <= 1'b1;
          end
          if (bit_index != 2'd0) begin
            bit_index <= bit_index - 2'd1;
            band      <= sar_next | (4'd1 << (bit_index - 2'd1));
          end else if (!(have_low || keep)) begin
            phase <= WALK;
            band  <= 4'd0;
          end else if (sar_next == 4'd15) begin
            phase <= FINE_LOW;
            band  <= 4'd15;
            fine  <= 6'd0;
          end else begin
            phase <= WALK;
            band  <= sar_next + 4'd1;
          end
        end

        // walk to the pair of bands around N x 50 MHz and take the one
        // whose middle code lies nearer
        WALK: if (meas_done) begin
          if (keep) begin
            low_band  <= band;
            count_low <= meas_total;
            have_low  <= 1'b1;
            if (have_high) begin
              phase <= FINE_LOW;
              fine  <= 6'd0;
              if (count_high - target_short < target_short - meas_total)
                band <= band + 4'd1;
            end else if (band == 4'd15) begin
              phase <= FINE_LOW;
              fine  <= 6'd0;
            end else begin
              band <= band + 4'd1;
            end
          end else begin
            count_high <= meas_total;
            have_high  <= 1'b1;
            if (have_low) begin
              phase <= FINE_LOW;
              fine  <= 6'd0;
              if (meas_total - target_short >= target_short - count_low)
                band <= band - 4'd1;
            end else if (band == 4'd0) begin
              phase <= FINE_LOW;
              fine  <= 6'd0;
            end else begin
              band <= band - 4'd1;
            end
          end
        end

        FINE_LOW: if (meas_done) begin
          count_fine_low <= meas_total;
          phase          <= FINE_HIGH;
          fine           <= 6'd63;
        end

        // measure the steps to the bands on either side
        FINE_HIGH: if (meas_done) begin
          count_fine_high <= meas_total;
          up_held         <= full && need_up && band != 4'd15;
          need_down_held  <= full && need_down;
          if (reuse && hint_band == band) begin
            step_up   <= hint_step_up;
            step_down <= hint_step_down;
          end
          if (!full) begin
            measuring <= 1'b0;
            phase     <= DIVIDE_WORD;
          end else if (need_up && band != 4'd15) begin
            phase <= BAND_UP;
            band  <= band + 4'd1;
            fine  <= 6'd0;
          end else if (need_down) begin
            phase <= BAND_DOWN;
            band  <= band - 4'd1;
            fine  <= 6'd63;
          end else begin
            measuring <= 1'b0;
            phase     <= DIVIDE_WORD;
          end
          if (need_up && band == 4'd15)
            step_up <= 14'd0;
          if (band == 4'd0)
            step_down <= 14'd0;
        end

        BAND_UP: if (meas_done) begin
          count_up <= meas_total;
          if (need_down_held) begin
            phase <= BAND_DOWN;
            band  <= band - 4'd2;
            fine  <= 6'd63;
          end else begin
            measuring <= 1'b0;
            phase     <= DIVIDE_WORD;
            band      <= band - 4'd1;
          end
        end

        BAND_DOWN: if (meas_done) begin
          count_down <= meas_total;
          measuring  <= 1'b0;
          phase      <= DIVIDE_WORD;
          band       <= band + 4'd1;
        end

        // divide, or fail when N x 50 MHz lies outside the band
        DIVIDE_WORD: begin
          if (!dividing) begin
            fail_low  <= target_long < count_fine_low || count_fine_high <= count_fine_low;
            fail_high <= target_long > count_fine_high;
            if (target_long < count_fine_low || target_long > count_fine_high
                || count_fine_high <= count_fine_low) begin
              phase <= FINISH;
            end else begin
              multiply_start <= 1'b1;
              dividing       <= 1'b1;
            end
          end else if (divide_done) begin
            dividing <= 1'b0;
            word     <= quotient_word;
            if (up_held)
              phase <= DIVIDE_UP;
            else if (need_down_held)
              phase <= DIVIDE_DOWN;
            else
              phase <= FINISH;
          end
        end

        DIVIDE_UP: begin
          if (!dividing) begin
            multiply_start <= 1'b1;
            dividing       <= 1'b1;
          end else if (divide_done) begin
            dividing <= 1'b0;
            step_up  <= quotient_word;
            if (need_down_held)
              phase <= DIVIDE_DOWN;
            else
              phase <= FINISH;
          end
        end

        DIVIDE_DOWN: begin
          if (!dividing) begin
            multiply_start <= 1'b1;
            dividing       <= 1'b1;
          end else if (divide_done) begin
            dividing  <= 1'b0;
            step_down <= quotient_word;
            phase     <= FINISH;
          end
        end

        // report the result and the code to park on
        FINISH: begin
          phase   <= IDLE;
          done    <= 1'b1;
          ok      <= !fail_low && !fail_high;
          park_oe <= !fail_low;
          if (fail_high)
            park_word <= {6'd63, 8'd0};
          else if (fail_low)
            park_word <= 14'd0;
          else
            park_word <= (word > PARK_MARGIN) ? {word[13:8] - 6'd2, 8'd0} : 14'd0;
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
