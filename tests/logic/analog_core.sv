// Behavioural analog core

`timescale 1ps/1ps

module analog_core (
  output logic       refc,
  input  logic [3:0] band,
  input  logic [5:0] fine,
  input  logic       fast,
  input  logic       low,
  input  logic [3:0] str,
  input  logic [5:0] dly,
  input  logic       go,
  input  logic       oe,
  input  logic [2:0] div_p,
  output logic       early,
  output logic       lag,
  output logic [4:0] count,
  output logic       fdiv,
  output logic       r5,
  output logic       clk_lag,
  output logic       clk_out
);

  localparam real T_REF      = 20000.0;
  // receiver, chain in stage delays (tau) and early sampler, as in the injection bench
  localparam real T_RECEIVER = 300.0;
  localparam real CHAIN_TAU  = 18.5;
  localparam real EARLY_TAU  = -1.55;
  // r5 to clk_out and clk_lag
  localparam real T_BUFFER   = 150.0;
  // 2 MHz pole sampled at the reference rate
  localparam real POLE_STEP  = 0.2222;
  // standby bias error, corrected by fast at wake
  localparam real LOW_ERROR  = -0.01;
  localparam real NEVER      = 1.0e18;

  // ring frequency at every band and fine code, and each band's ends
  real f_code [16][64];
  real f_low [16];
  real f_high [16];

  // injection correction c(delta), both in tau, on a uniform grid of delta,
  // at N = 8 and 15, default word and word 15
  real c_low_default [256];
  real c_low_full [256];
  real c_high_default [256];
  real c_high_full [256];
  int  c_points;
  real c_first;
  real c_step;

  // bench knobs
  // lag_shift moves the lag sampler's instant, in tau, and with it the
  // alignment's target, by eight trim steps a tau.
  real drift;
  real scale;
  real lag_shift;
  int  seed;
  int  injections;
  int  releases;

  // state
  real f_eff;
  real period;
  real tau;
  bit  running;
  bit  armed;
  bit  r5_state;
  int  edges;
  int  divided;

  real t_ref, t_ref_fall, t_codes, t_refx, t_refs, t_read, t_lag, t_rise, t_fall, t_rest, t_last_rise;

  // load the tables
  function automatic void load_ring(input string path);
    int file, band_index, status;
    real value;
    string header;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FATAL: no ring table %s", path);
      $fatal(1);
    end
    status = $fgets(header, file);
    for (int row = 0; row < 16; row++) begin
      status = $fscanf(file, "%d", band_index);
      if (status != 1 || band_index != row) begin
        $display("FATAL: ring table %s row %0d unreadable", path, row);
        $fatal(1);
      end
      for (int code = 0; code < 64; code++) begin
        status = $fscanf(file, "%f", value);
        if (status != 1 || value <= 0.0) begin
          $display("FATAL: ring table %s band %0d code %0d unreadable", path, row, code);
          $fatal(1);
        end
        f_code[row][code] = value;
      end
      f_low[row]  = f_code[row][0];
      f_high[row] = f_code[row][63];
    end
    $fclose(file);
  endfunction

  function automatic void load_injection(input string path);
    int file, status;
    real delta, low_default, low_full, high_default, high_full;
    string header;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FATAL: no injection table %s", path);
      $fatal(1);
    end
    status = $fgets(header, file);
    status = $fscanf(file, "%d %f %f\n", c_points, c_first, c_step);
    if (status != 3 || c_points < 2 || c_points > 256) begin
      $display("FATAL: injection table %s has no grid line", path);
      $fatal(1);
    end
    for (int row = 0; row < c_points; row++) begin
      status = $fscanf(file, "%f %f %f %f %f\n", delta, low_default, low_full, high_default, high_full);
      if (status != 5) begin
        $display("FATAL: injection table %s row %0d unreadable", path, row);
        $fatal(1);
      end
      c_low_default[row]  = low_default;
      c_low_full[row]     = low_full;
      c_high_default[row] = high_default;
      c_high_full[row]    = high_full;
    end
    $fclose(file);
  endfunction

  // free-running frequency of a code, in MHz, geometric between whole codes
  function automatic real code_mhz(input int band_code, input real fine_code);
    int below;
    real fraction;
    below    = (fine_code >= 63.0) ? 62 : (fine_code <= 0.0) ? 0 : int'($floor(fine_code));
    fraction = fine_code - below;
    return f_code[band_code][below] * ((f_code[band_code][below + 1] / f_code[band_code][below]) ** fraction)
           * scale * (1.0 + drift);
  endfunction

  function automatic real between(input real first, input real second, input real fraction);
    return first + fraction * (second - first);
  endfunction

  // advance of one injection, in ps, between the ratios and words measured
  function automatic real correction(input real delta_tau, input int strength, input int ratio);
    real position, fraction, weight, c_default, c_full;
    int index;
    if (strength == 0)
      return 0.0;
    position = (delta_tau - c_first) / c_step;
    if (position < 0.0 || position >= c_points - 1)
      return 0.0;
    index     = int'($floor(position));
    fraction  = position - index;
    weight    = (ratio - 8) / 7.0;
    c_default = between(between(c_low_default[index], c_low_default[index + 1], fraction),
                        between(c_high_default[index], c_high_default[index + 1], fraction), weight);
    c_full    = between(between(c_low_full[index], c_low_full[index + 1], fraction),
                        between(c_high_full[index], c_high_full[index + 1], fraction), weight);
    if (strength <= 8)
      return c_default * strength / 8.0 * tau;
    return between(c_default, c_full, (strength - 8) / 7.0) * tau;
  endfunction

  function automatic logic [4:0] gray(input int value);
    logic [4:0] binary;
    binary = (value > 31) ? 5'd31 : 5'(value);
    return binary ^ (binary >> 1);
  endfunction

  // retime the pending edges to a new period, keeping the phase
  function automatic void set_period(input real new_period);
    if (running) begin
      if (t_rise < NEVER)
        t_rise = $realtime + (t_rise - $realtime) * new_period / period;
      if (t_fall < NEVER)
        t_fall = $realtime + (t_fall - $realtime) * new_period / period;
    end
    period = new_period;
    tau    = period / 10.0;
  endfunction

  // buffer and oe latch
  // The latch is open while the ungated buffer output is low, so oe changes
  // only between whole pulses.
  logic r5_buffered;
  logic oe_held;
  always @(r5) r5_buffered <= #(T_BUFFER) r5;
  assign clk_lag = r5_buffered;
  always @* if (!r5_buffered) oe_held = oe;
  assign clk_out = r5_buffered && oe_held;

  initial begin
    string ring_path, injection_path;
    real t_next;
    int which;
    drift      = 0.0;
    scale      = 1.0;
    lag_shift  = 0.0;
    seed       = 1;
    injections = 0;
    releases   = 0;
    if (!$value$plusargs("ring_table=%s", ring_path)) begin
      $display("FATAL: no +ring_table");
      $fatal(1);
    end
    if (!$value$plusargs("injection_table=%s", injection_path)) begin
      $display("FATAL: no +injection_table");
      $fatal(1);
    end
    void'($value$plusargs("seed=%d", seed));
    load_ring(ring_path);
    load_injection(injection_path);

    refc     = 1'b0;
    early    = 1'b0;
    lag      = 1'b0;
    count    = 5'd0;
    fdiv     = 1'b0;
    r5       = 1'b1;
    r5_state = 1'b1;
    oe_held  = 1'b0;
    running  = 1'b0;
    armed    = 1'b0;
    edges    = 0;
    divided  = 0;
    f_eff    = code_mhz(0, 32.0);
    period   = 1.0e6 / f_eff;
    tau      = period / 10.0;
    t_ref    = 1000.0;
    t_ref_fall = NEVER;
    t_codes  = NEVER;
    t_refx   = NEVER;
    t_refs   = NEVER;
    t_read   = NEVER;
    t_lag    = NEVER;
    t_rise   = NEVER;
    t_fall   = NEVER;
    t_rest   = NEVER;
    t_last_rise = -NEVER;

    // run the earliest pending event
    forever begin
      t_next = t_ref;
      which  = 0;
      if (t_ref_fall < t_next) begin t_next = t_ref_fall; which = 1; end
      if (t_codes < t_next)    begin t_next = t_codes;    which = 2; end
      if (t_lag < t_next)      begin t_next = t_lag;      which = 3; end
      if (t_refs < t_next)     begin t_next = t_refs;     which = 4; end
      if (t_refx < t_next)     begin t_next = t_refx;     which = 5; end
      if (t_read < t_next)     begin t_next = t_read;     which = 6; end
      if (t_rise < t_next)     begin t_next = t_rise;     which = 7; end
      if (t_fall < t_next)     begin t_next = t_fall;     which = 8; end
      if (t_rest < t_next)     begin t_next = t_rest;     which = 9; end
      if (t_next > $realtime)
        #(t_next - $realtime);

      case (which)
        // reference edges; a go seen high releases run through the chain
        0: begin
          refc       = 1'b1;
          t_ref_fall = t_ref + T_REF / 2.0;
          t_codes    = t_ref + 10.0;
          t_lag      = t_ref + T_RECEIVER - T_BUFFER + lag_shift * tau;
          if (armed && !running) begin
            armed   = 1'b0;
            running = 1'b1;
            releases++;
            edges   = 0;
            divided = 0;
            t_rise  = t_ref + T_RECEIVER + (CHAIN_TAU + dly / 8.0 + EARLY_TAU) * tau
                      + 0.5 * tau * ($urandom(seed) % 1000) / 1000.0;
            seed    = seed + 1;
            t_fall  = t_rise - period / 2.0;
            t_rest  = NEVER;
          end
          t_ref = t_ref + T_REF;
        end
        1: begin
          refc       = 1'b0;
          t_ref_fall = NEVER;
        end

        // codes after the logic's edge: bias through the poles, go, window
        2: begin
          real target;
          t_codes = NEVER;
          target = code_mhz(band, real'(fine)) * (low ? 1.0 + LOW_ERROR : 1.0);
          if (fast)
            f_eff = target;
          else
            f_eff = f_eff + POLE_STEP * (target - f_eff);
          set_period(1.0e6 / f_eff);
          if (!go) begin
            armed = 1'b0;
            if (running) begin
              running = 1'b0;
              t_rise  = NEVER;
              t_fall  = NEVER;
              fdiv    = 1'b0;
              if (!r5_state)
                t_rest = $realtime + 2.0 * tau;
            end
          end else if (!running) begin
            armed = 1'b1;
          end
          t_refx = (running && str != 0) ? t_ref - T_REF + T_RECEIVER + (CHAIN_TAU + dly / 8.0) * tau : NEVER;
          t_refs = running ? t_ref - T_REF + T_RECEIVER + (CHAIN_TAU + dly / 8.0 + EARLY_TAU) * tau : NEVER;
          t_read = (running ? t_refs + period / 2.0 : t_ref - T_REF + 3000.0);
        end

        // lag sampler on the ungated buffer copy, through the receiver replica
        3: begin
          t_lag = NEVER;
          lag   = r5_state;
        end

        // early sampler
        4: begin
          t_refs = NEVER;
          early  = r5_state;
        end

        // one injection
        5: begin
          real delta, advance;
          t_refx = NEVER;
          if (running) begin
            delta = (t_last_rise - $realtime) / tau;
            if (delta < c_first || delta > 0.0)
              delta = (t_rise - $realtime) / tau;
            advance = correction(delta, str, div_p + 8);
            if (advance != 0.0) begin
              injections++;
              if (t_rise - advance < $realtime)
                advance = t_rise - $realtime;
              if (t_fall < t_rise && t_fall - advance < $realtime)
                advance = t_fall - $realtime;
              if (t_fall < t_rise)
                t_fall = t_fall - advance;
              t_rise = t_rise - advance;
            end
          end
        end

        // counter read, cleared once a reference cycle
        6: begin
          t_read = NEVER;
          count  = gray(edges);
          edges  = 0;
        end

        7: begin
          r5          = 1'b1;
          r5_state    = 1'b1;
          t_last_rise = t_rise;
          edges++;
          divided = (divided + 1) % (div_p + 8);
          fdiv    = divided < (div_p + 8) / 2;
          t_fall  = t_rise + period / 2.0;
          t_rise  = t_rise + period;
        end
        8: begin
          r5       = 1'b0;
          r5_state = 1'b0;
          t_fall   = NEVER;
        end
        9: begin
          r5       = 1'b1;
          r5_state = 1'b1;
          t_rest   = NEVER;
        end
        default: ;
      endcase
    end
  end

endmodule
