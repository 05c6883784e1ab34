// Ring oscillator phase model

`include "disciplines.vams"
`include "constants.vams"

module molinj_oscillator(out, run, win, band, fine, fast, low, drift, rest, select);
  inout out, run, win, band, fine, fast, low, drift, rest, select;
  electrical out, run, win, band, fine, fast, low, drift, rest, select;
  electrical phase_x, phase_y, band_filtered, fine_filtered, low_filtered, low_memory, tail_state, spike_state;

  // frequency ladder
  parameter real f_center = 750e6 from (0:inf);
  parameter real band_center = 0;
  parameter real fine_center = 32;
  parameter real band_gain = 0.09;
  parameter real fine_gain = 0.0017;
  // change of the fine LSB, as d(ln f), from one band to the next
  parameter real fine_gain_slope = 0;

  // bias filter poles
  parameter real tau_band = 200e-9 from (0:inf);
  parameter real tau_fine = 200e-9 from (0:inf);
  parameter real tau_fast = 2e-9 from (0:inf);

  // standby scaling, as d(ln f) with low settled high
  parameter real low_gain = 0;

  // what a restart's fast cycles leave on the rails, as d(ln f) when fast falls: the tail of every
  // restart and the spike of one from standby, each decaying through its own pole
  parameter real tail_gain = 0;
  parameter real tail_tau = 100e-9 from (0:inf);
  parameter real spike_gain = 0;
  parameter real spike_tau = 10e-9 from (0:inf);

  // injection
  parameter real coupling = 0 from [0:inf);
  parameter real weight = 1 from [0:inf);
  parameter real theta_center = 0.3;
  parameter real kappa = 10 from (0:inf);
  parameter real shape = 1 from [1:inf);
  parameter real retard = 0 from [0:inf);
  parameter real shift = 0;
  // injection of the deck's highest ratio, reached as select goes from 0 to 1
  parameter real coupling_high = 0 from [0:inf);
  parameter real theta_center_high = 0.3;
  parameter real kappa_high = 10 from (0:inf);
  parameter real shape_high = 1 from [1:inf);
  parameter real retard_high = 0 from [0:inf);
  parameter real shift_high = 0;

  // rest and output
  parameter real theta_rest = 1.5;
  parameter real t_hold = 1e-12 from (0:inf);
  parameter real vdd = 1.8 from (0:inf);
  parameter real sharpness = 8 from (0:inf);

  real running, window, bypass, woken, tau_band_now, tau_fine_now, frequency, sensitivity;
  real omega_center, rate, radius, cos_shift, cos_retard, x, y, rest_angle;
  real chosen, coupling_now, center_now, kappa_now, shape_now, retard_now, shift_now;

  analog begin
    // decode the control pins
    running = 0.5 * (1 + tanh(40 * (V(run) / vdd - 0.5)));
    window = V(win) / vdd;
    bypass = 0.5 * (1 + tanh(40 * (V(fast) / vdd - 0.5)));

    // filter the band and fine codes
    tau_band_now = tau_band + bypass * (tau_fast - tau_band);
    tau_fine_now = tau_fine + bypass * (tau_fast - tau_fine);
    I(band_filtered) <+ tau_band_now * ddt(V(band_filtered)) + V(band_filtered) - V(band);
    I(fine_filtered) <+ tau_fine_now * ddt(V(fine_filtered)) + V(fine_filtered) - V(fine);
    I(low_filtered) <+ tau_fine_now * ddt(V(low_filtered)) + V(low_filtered) - V(low) / vdd;

    // restart residue, the spike only after low, which the slow memory of low tells
    I(low_memory) <+ tau_fine * ddt(V(low_memory)) + V(low_memory) - V(low) / vdd;
    woken = 0.5 * (1 + tanh(40 * (V(low_memory) - 0.5)));
    I(tail_state) <+ (tail_tau + bypass * (tau_fast - tail_tau)) * ddt(V(tail_state)) + V(tail_state) - bypass;
    I(spike_state) <+ (spike_tau + bypass * (tau_fast - spike_tau)) * ddt(V(spike_state)) + V(spike_state)
                      - bypass * woken;

    // free-running frequency of the filtered codes, with drift as a share of f
    frequency = f_center * (1 + V(drift)) * exp(band_gain * (V(band_filtered) - band_center)
                                                + (fine_gain + fine_gain_slope * (V(band_filtered) - band_center))
                                                  * (V(fine_filtered) - fine_center)
                                                + low_gain * V(low_filtered) + tail_gain * V(tail_state)
                                                + spike_gain * V(spike_state));

    // take the injection of the ratio on select
    chosen = min(max(V(select), 0), 1);
    coupling_now = coupling + chosen * (coupling_high - coupling);
    center_now = theta_center + chosen * (theta_center_high - theta_center);
    kappa_now = kappa + chosen * (kappa_high - kappa);
    shape_now = shape + chosen * (shape_high - shape);
    retard_now = retard + chosen * (retard_high - retard);
    shift_now = shift + chosen * (shift_high - shift);

    // advance the phase, with the injection's extended-Adler term
    // The phase is held as the point (cos theta, sin theta), so every state stays bounded and the
    // simulator's relative tolerances keep their meaning over thousands of cycles.
    // the rest angle, moved by the rest pin in radians
    rest_angle = theta_rest + V(rest);
    x = V(phase_x);
    y = V(phase_y);
    radius = x * x + y * y;
    cos_shift = x * cos(center_now) + y * sin(center_now);
    cos_retard = x * cos(center_now + shift_now) + y * sin(center_now + shift_now);
    sensitivity = exp(-pow(kappa_now * max(1 - cos_shift, 1e-12), shape_now))
                  - retard_now * exp(-pow(kappa_now * max(1 - cos_retard, 1e-12), shape_now));
    rate = `M_TWO_PI * frequency + weight * coupling_now * window * sensitivity;
    omega_center = `M_TWO_PI * f_center;
    I(phase_x) <+ ddt(x) / omega_center
                  - running * (-rate * y + omega_center * (1 - radius) * x) / omega_center
                  - (1 - running) * (cos(rest_angle) - x) / (t_hold * omega_center);
    I(phase_y) <+ ddt(y) / omega_center
                  - running * (rate * x + omega_center * (1 - radius) * y) / omega_center
                  - (1 - running) * (sin(rest_angle) - y) / (t_hold * omega_center);

    // r5 as a smooth function of the phase
    V(out) <+ 0.5 * vdd * (1 + tanh(sharpness * y));
  end
endmodule
