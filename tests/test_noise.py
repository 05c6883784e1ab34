"""Jitter budget tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from molinj import ngspice, noise  # noqa: E402

F_REF = noise.F_REF
SUBSTEPS = 16


def locked_ring(slope, gain=0.0, delay=4, source="ring", cycles=2 ** 15, seed=3):
    """clk_out excess time, sixteen samples a reference cycle, from a time-domain run of the loop.

    The ring's excess time is a random walk of a white frequency noise of 1e-14 /Hz, the refx
    error and the decision residue white sequences of 1 ps rms; one of the three is on.
    """
    rng = np.random.default_rng(seed)
    period = 1 / F_REF
    step = period / SUBSTEPS
    phase = np.zeros(cycles * SUBSTEPS)
    reference = np.zeros(cycles)
    residue = np.zeros(cycles)
    if source == "ring":
        phase = np.cumsum(rng.standard_normal(cycles * SUBSTEPS) * math.sqrt(1e-14 / 2 * step))
    elif source == "reference":
        reference = rng.standard_normal(cycles) * 1e-12
    else:
        residue = rng.standard_normal(cycles) * 1e-12
    output = np.zeros_like(phase)
    words = np.zeros(cycles)
    staircase, ftl_phase, word = 0.0, 0.0, 0.0
    ramp = np.arange(SUBSTEPS) / SUBSTEPS
    for m in range(cycles):
        # read the edge before injection, inject, then step the FTL
        before = phase[m * SUBSTEPS] + ftl_phase - staircase
        staircase += slope * (before - reference[m])
        word += gain * (before + residue[m])
        words[m] = word
        frequency = -words[m - delay] if m >= delay else 0.0
        cycle = slice(m * SUBSTEPS, (m + 1) * SUBSTEPS)
        output[cycle] = phase[cycle] + ftl_phase + ramp * period * frequency - staircase
        ftl_phase += period * frequency
    frequency, psd = signal.welch(output, fs=SUBSTEPS * F_REF, nperseg=SUBSTEPS * 1024)
    return frequency, psd


def band_rms(frequency, psd, low, high):
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(np.trapezoid(psd[inside], frequency[inside]))


@pytest.mark.parametrize("gain", [0.0, 1e6])
def test_every_edge_ring_noise_matches_a_time_domain_loop(gain):
    print(f"time-domain loop, ring noise, FTL gain {gain:g}")
    frequency, psd = locked_ring(0.5, gain)
    loop = noise.InjectionLoop(0.5, gain, 4)
    grid = np.geomspace(1e6, 25e6, 2000)
    model = loop.every_edge(grid, *noise.aliased(grid, lambda x: 0 * x, 1e-14))
    expected = math.sqrt(noise.band_power(grid, model))
    assert band_rms(frequency, psd, 1e6, 25e6) == pytest.approx(expected, rel=0.04)
    # the edge before injection alone reads about 1.3 times high
    before = noise.excess_time(1e-14, grid) * np.abs(noise.h_oscillator(grid, 0.5)) ** 2
    assert math.sqrt(noise.band_power(grid, before)) / expected == pytest.approx(1.3, abs=0.1 if gain == 0 else 0.3)


@pytest.mark.parametrize("gain", [0.0, 1e6])
def test_every_edge_reference_noise_matches_a_time_domain_loop(gain):
    print(f"time-domain loop, refx noise, FTL gain {gain:g}")
    frequency, psd = locked_ring(0.3, gain, source="reference")
    loop = noise.InjectionLoop(0.3, gain, 4)
    grid = np.geomspace(1e6, 25e6, 2000)
    model = np.abs(loop.reference_transfer(grid)) ** 2 * 2e-24 / F_REF
    assert band_rms(frequency, psd, 1e6, 25e6) == pytest.approx(math.sqrt(noise.band_power(grid, model)), rel=0.04)


def test_ftl_decision_residue_matches_a_time_domain_loop():
    print("time-domain loop, decision residue")
    frequency, psd = locked_ring(0.5, 1e6, source="residue")
    loop = noise.InjectionLoop(0.5, 1e6, 4)
    grid = np.geomspace(2e5, 25e6, 2000)
    model = np.abs(loop.dither_transfer(grid)) ** 2 * 2e-24 / F_REF
    assert band_rms(frequency, psd, 2e5, 25e6) == pytest.approx(math.sqrt(noise.band_power(grid, model)), rel=0.06)
    assert np.all(noise.InjectionLoop(0.5, 0.0, 4).dither_transfer(grid) == 0)


def test_reference_noise_held_over_the_cycle_integrates_to_its_variance():
    # every edge carries s/(2 - s) of the refx variance, and all of it at s = 1
    frequency = np.linspace(1e3, 400 * F_REF, 2_000_001)
    for slope, share in [(1.0, 1.0), (0.4, 0.4 / 1.6), (1.5, 1.5 / 0.5)]:
        loop = noise.InjectionLoop(slope)
        psd = np.abs(loop.reference_transfer(frequency)) ** 2 * 2e-24 / F_REF
        assert np.trapezoid(psd, frequency) == pytest.approx(share * 1e-24, rel=5e-3)


def test_ftl_removes_a_frequency_offset_and_the_open_loop_keeps_it():
    # a frequency offset y leaves x_m = y T / s without the FTL and nothing with it
    low = np.array([1.0])
    sampled_open = noise.InjectionLoop(0.5).sampled_transfers(low)[0]
    sampled_closed = noise.InjectionLoop(0.5, 2e5).sampled_transfers(low)[0]
    excess_per_y = 1 / (2j * np.pi * low)
    assert abs(sampled_open * excess_per_y) == pytest.approx(1 / F_REF / 0.5, rel=1e-3)
    assert abs(sampled_closed * excess_per_y) < 1e-3 / F_REF


def test_white_alias_sum_closed_form():
    frequency = np.array([1e3, 1e6, 7e6, 24e6, 25e6])
    brute = sum(1 / (2 * np.pi * (frequency + k * F_REF)) ** 2 for k in range(-20000, 20001) if k != 0)
    assert noise.white_alias_sum(frequency) == pytest.approx(brute, rel=1e-4)
    # at half the reference rate the images sum to (pi^2 - 4) T^2 / (4 pi^2)
    assert noise.white_alias_sum(F_REF / 2) == pytest.approx((math.pi ** 2 - 4) / F_REF ** 2 / (4 * math.pi ** 2), rel=1e-9)


def test_aliases_add_the_images_of_a_tabulated_spectrum():
    frequency = np.array([2e6])
    own, folded = noise.aliased(frequency, lambda x: np.where(np.abs(x - 52e6) < 1, 1e-14, 0.0), aliases=3)
    assert own == pytest.approx(0.0)
    # the image at 50 MHz + 2 MHz alone
    assert folded == pytest.approx(noise.excess_time(1e-14, 52e6), rel=1e-12)


def test_bang_bang_gain_is_the_slope_of_the_mean_decision():
    sigma = 20e-12
    offset = 1e-14
    assert noise.bang_bang_gain(sigma) * offset == pytest.approx(math.erf(offset / (math.sqrt(2) * sigma)), rel=1e-6)
    with pytest.raises(ValueError):
        noise.bang_bang_gain(0.0)


def test_settled_ftl_holds_its_own_jitter():
    frequency = np.geomspace(10, F_REF / 2, 1200)
    own, folded = noise.aliased(frequency, lambda x: 1e-6 / x, 1e-14)

    def sampled(loop):
        return loop.sampled(frequency, own, folded)

    loop, sigma, residue = noise.settle_bang_bang(frequency, sampled, 1e-5, 0.5, 4, 1e6)
    assert loop.gain == pytest.approx(math.sqrt(2 / math.pi) / sigma * 1e-5, rel=1e-9)
    assert residue == pytest.approx((math.pi - 2) / F_REF * sigma ** 2, rel=1e-9)
    dither = np.abs(loop.sampled_transfers(frequency)[2]) ** 2 * residue
    assert sigma ** 2 == pytest.approx(noise.band_power(frequency, sampled(loop) + dither), rel=1e-4)
    # the FTL takes the flicker out of the sampled edge
    open_loop = noise.InjectionLoop(0.5, 0.0, 4, 1e6)
    assert sigma < 0.9 * math.sqrt(noise.band_power(frequency, sampled(open_loop)))


def test_settled_ftl_refuses_a_spectrum_without_jitter():
    frequency = np.geomspace(10, F_REF / 2, 100)
    with pytest.raises(ValueError):
        noise.settle_bang_bang(frequency, lambda loop: np.zeros_like(frequency), 1e-5, 0.5, 4, 1e6)


def test_injection_loop_refuses_impossible_settings():
    with pytest.raises(ValueError):
        noise.InjectionLoop(2.0)
    with pytest.raises(ValueError):
        noise.InjectionLoop(0.5, -1.0)


CELLS = """* cells
.subckt filter in out vss
xr in out vss sky130_fd_pr__res_xhigh_po w=0.69
+ l=64
c1 out vss 1p
.ends
.subckt top a b vss
xf a mid vss filter
xref mid vss vss sky130_fd_pr__res_high_po w=0.35 l=190 m=2
.ends
"""


def test_kit_resistors_are_found_in_every_cell():
    found = noise.kit_resistors(CELLS)
    assert found == [("filter", "xr", ["in", "out", "vss"], "sky130_fd_pr__res_xhigh_po", "w=0.69 l=64"),
                     ("top", "xref", ["mid", "vss", "vss"], "sky130_fd_pr__res_high_po", "w=0.35 l=190 m=2")]


def test_generators_go_beside_the_resistors_that_need_them():
    generators = {("sky130_fd_pr__res_xhigh_po", "w=0.69 l=64"): 2e5, ("sky130_fd_pr__res_high_po", "w=0.35 l=190 m=2"): None}
    lines = noise.with_generators(CELLS, generators).splitlines()
    at = lines.index("xr in out vss sky130_fd_pr__res_xhigh_po w=0.69  l=64")
    assert lines[at + 1:at + 4] == ["r_thermal_xr thermal_xr 0 2.000000e+05", "v_thermal_xr thermal_xr 0 dc 0",
                                    "f_thermal_xr in out v_thermal_xr 1"]
    assert not any("thermal_xref" in line for line in lines)
    with pytest.raises(ngspice.SimulationError):
        noise.with_generators(CELLS, {})
    with pytest.raises(ngspice.SimulationError):
        noise.kit_resistors(".subckt bad a\nxr a sky130_fd_pr__res_high_po w=1\n.ends\n")


def test_generator_supplies_the_missing_share():
    assert noise.generator_resistance(2e5, 0.0) == pytest.approx(2e5)
    assert noise.generator_resistance(2e5, 0.75) == pytest.approx(8e5)
    assert noise.generator_resistance(2e5, 0.999) is None
    for share in (float("nan"), 1.5, -0.5):
        with pytest.raises(ValueError):
            noise.generator_resistance(2e5, share)
    with pytest.raises(ValueError):
        noise.generator_resistance(-1.0, 0.0)


GENERATOR_DECK = """thermal generator check
v_noise_input noise_input 0 dc 0 ac 1
.subckt quiet a b
r1 a b 100k noisy=0
.ends
x1 n1 0 quiet
i1 0 n1 dc 1u
r2 n2 0 100k
i2 0 n2 dc 1u
.end
"""


def test_generator_gives_a_noiseless_resistor_its_thermal_noise(tmp_path):
    print("ngspice: a noiseless 100 kohm resistor with and without its generator")
    text = GENERATOR_DECK.replace(".subckt quiet a b\nr1 a b 100k noisy=0",
                                  ".subckt quiet a b\nr1 a b 100k noisy=0\nr_thermal_r1 thermal_r1 0 100k\n"
                                  "v_thermal_r1 thermal_r1 0 dc 0\nf_thermal_r1 a b v_thermal_r1 1")
    with ngspice.Session(text, tmp_path, "generator") as session:
        output = session.command("op\nprint v(n1) v(n2)")
        assert "1.000000e-01" in output
        _, quiet = noise.noise_spectrum(session, "n1", "quiet", tmp_path, "dec 1 1e3 1e4")
        _, plain = noise.noise_spectrum(session, "n2", "plain", tmp_path, "dec 1 1e3 1e4")
    assert quiet == pytest.approx(plain, rel=1e-6)
    assert plain[0] == pytest.approx(4 * 1.380649e-23 * 300.15 * 1e5, rel=1e-3)


def test_white_spectrum_integrates_to_its_band():
    f = noise.offset_grid()
    level = 1e-30
    expected = math.sqrt(level * (noise.BAND_HIGH - noise.BAND_LOW))
    assert noise.integrated_rms(f, np.full_like(f, level)) == pytest.approx(expected, rel=1e-4)


def test_random_walk_spectrum_integrates_to_its_closed_form():
    f = noise.offset_grid()
    level = 1e-20
    expected = math.sqrt(level * (1 / noise.BAND_LOW - 1 / noise.BAND_HIGH))
    assert noise.integrated_rms(f, level / f ** 2) == pytest.approx(expected, rel=1e-3)


def test_integration_needs_the_whole_band():
    f = np.geomspace(20e3, noise.BAND_HIGH, 100)
    with pytest.raises(ValueError):
        noise.integrated_rms(f, np.ones_like(f))


def test_integration_refuses_garbled_spectra():
    f = noise.offset_grid()
    bad = np.ones_like(f)
    bad[10] = np.nan
    with pytest.raises(ValueError):
        noise.integrated_rms(f, bad)
    with pytest.raises(ValueError):
        noise.integrated_rms(f, -np.ones_like(f))
    with pytest.raises(ValueError):
        noise.integrated_rms(f[::-1], np.ones_like(f))


@pytest.mark.parametrize("slope", [0.3, 0.5, 0.9])
def test_oscillator_transfer_at_dc_and_half_the_reference(slope):
    assert abs(noise.h_oscillator(1e-3, slope)) < 1e-9
    assert noise.h_oscillator(F_REF / 2, slope) == pytest.approx(2 / (2 - slope), rel=1e-9)


@pytest.mark.parametrize("slope", [0.3, 0.5])
def test_reference_transfer_passes_dc_and_completes_the_oscillator(slope):
    assert abs(noise.h_reference(1e-3, slope)) == pytest.approx(1, rel=1e-9)
    f = noise.offset_grid()
    total = noise.h_oscillator(f, slope) + noise.h_reference(f, slope)
    assert np.allclose(total, 1, atol=1e-12)
    assert abs(noise.h_reference(F_REF / 2, slope)) == pytest.approx(slope / (2 - slope), rel=1e-9)


def test_quantization_code_error_variance_is_one_half():
    # a second-order NTF raises the uniform code error's variance 1/12 by six
    f = np.linspace(1, F_REF / 2, 200001)
    codes = noise.quantization_spectrum(f, 1.0, 1e30) / np.sinc(f / F_REF) ** 2
    assert np.trapezoid(codes, f) == pytest.approx(0.5, rel=1e-3)


def test_quantization_follows_the_fine_pole():
    f = np.array([1e6, 2e6])
    open_pole = noise.quantization_spectrum(f, 1.7e-3, 1e30)
    with_pole = noise.quantization_spectrum(f, 1.7e-3, 1e6)
    assert with_pole / open_pole == pytest.approx([0.5, 0.2], rel=1e-9)


def test_white_floor_and_flicker_excess_are_split():
    f = np.geomspace(1e3, 1e9, 61)
    white, flicker = 4e-24, 3e-17 / f ** 0.85
    found_white, found_flicker = noise.split_white_flicker(f, white + flicker)
    # the floor holds the flicker left at 1 GHz, a fraction of a percent
    assert found_white == pytest.approx(white, rel=5e-3)
    low = f <= 1e6
    assert np.allclose(found_flicker[low], flicker[low], rtol=1e-3)


def test_white_flicker_split_refuses_a_garbled_spectrum():
    f = np.geomspace(1e3, 1e9, 61)
    psd = 1e-24 + 1e-18 / f
    psd[3] = 0
    with pytest.raises(ValueError):
        noise.split_white_flicker(f, psd)
    with pytest.raises(ValueError):
        noise.split_white_flicker(f[:3], psd[:3])
    with pytest.raises(ValueError):
        noise.split_white_flicker(f[f < 1e7], (1e-24 + 1e-18 / f)[f < 1e7])


def test_starved_stage_jitter():
    # sigma^2 = t_d S_w / (2 I^2) and t_d^2 K / I^2
    variance, flicker = noise.stage_jitter(100e-12, 2e-24, 1e-18, 20e-6)
    flicker = float(flicker)
    assert variance == pytest.approx(100e-12 * 2e-24 / (2 * 400e-12), rel=1e-12)
    assert flicker == pytest.approx(1e-20 * 1e-18 / 400e-12, rel=1e-12)
    with pytest.raises(ValueError):
        noise.stage_jitter(100e-12, 2e-24, 1e-18, 0.0)


def test_edge_train_white_part_holds_the_edge_variance():
    f = np.linspace(1, F_REF / 2, 1001)
    spectrum = noise.edge_train_spectrum((1e-12) ** 2, np.zeros_like(f), F_REF)
    assert np.trapezoid(spectrum, f) == pytest.approx(1e-24, rel=1e-4)


def test_phase_noise_of_a_white_excess_time():
    # 1 ps rms spread over 25 MHz at 750 MHz
    s_x = 1e-24 / 25e6
    expected = 10 * math.log10((2 * math.pi * 750e6) ** 2 * s_x / 2)
    assert noise.phase_noise_dbc(s_x, 750e6) == pytest.approx(expected, abs=1e-9)
    assert noise.phase_noise_dbc(s_x, 750e6) == pytest.approx(-123.5, abs=0.1)


def synthetic_kicks(gamma, charge=1e-15, period=1.3e-9, kicks=24, every=3, lead=8):
    """Rising edges of a free-running ring with and without kicks of a known sensitivity."""
    edges = np.arange(lead + every * kicks + 4) * period + 0.2e-9
    times = np.array([edges[0] + (lead + every * k + k / kicks) * period for k in range(kicks)])
    kicked = edges.copy()
    for t in times:
        phase = ((t - edges[0]) / period) % 1.0
        shift = gamma(phase) * charge
        later = np.nonzero(edges > t)[0]
        # the first edge after a kick carries only part of the shift, as an unsettled ring would
        kicked[later[0]] += 0.5 * shift
        kicked[later[1:]] += shift
    return edges, kicked, times


def test_known_sensitivity_is_recovered_from_edge_shifts():
    def gamma(phase):
        return 1e3 * np.sin(2 * np.pi * phase) + 3e2

    reference, kicked, times = synthetic_kicks(gamma)
    phase, found, settling = noise.isf_from_edges(reference, kicked, times, 1e-15, 20e-12)
    assert np.allclose(phase, np.arange(24) / 24, atol=1e-9)
    assert np.allclose(found, gamma(phase), rtol=1e-6, atol=1e-3)
    assert np.allclose(settling, 0, atol=1e-3)


def test_sensitivity_refuses_unpaired_edges():
    reference, kicked, times = synthetic_kicks(lambda phase: 1e3 * np.sin(2 * np.pi * phase))
    with pytest.raises(ValueError):
        noise.isf_from_edges(reference, kicked[:-1], times, 1e-15, 20e-12)


def test_ring_noise_mean_of_gamma_squared():
    grid = np.arange(400) / 400
    gamma = np.array([2e3 * np.sin(2 * np.pi * grid)])
    white = np.full_like(gamma, 1e-23)
    flicker = np.full(gamma.shape + (2,), 1e-17)
    flicker[:, :, 1] = 4e-17
    rising = np.sin(2 * np.pi * grid)[None, :] < 0
    white_part, flicker_part = noise.ring_frequency_noise(gamma, white, flicker, rising)
    assert white_part == pytest.approx(0.5 * 4e6 * 1e-23, rel=1e-3)
    # each half-cycle of a sine averages to 1/pi of its peak
    expected = 2 * (2e3 * math.sqrt(1e-17) / math.pi) ** 2
    assert flicker_part == pytest.approx([expected, 4 * expected], rel=1e-3)


def test_budget_refuses_missing_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    with pytest.raises(ngspice.SimulationError):
        noise.Budget(header, netlist, tmp_path / "work")
    netlist.write_text(".subckt ring run r1 r2 r3 r4 r5 pbias nbias vdd vss\n.ends\n")
    with pytest.raises(ngspice.SimulationError, match="biasdac"):
        noise.Budget(header, netlist, tmp_path / "work")
    header.write_text("* corner without a supply\n")
    with pytest.raises(ngspice.SimulationError, match="vdd"):
        noise.Budget(header, netlist, tmp_path / "work")


def test_budget_refuses_an_impossible_slope(tmp_path):
    with pytest.raises(ValueError):
        noise.jitter_budget(tmp_path / "h", tmp_path / "n", tmp_path, slope=0.0)


def test_flattened_body_lists_its_nets():
    text = ".subckt cell a b vdd vss\n* note\nxm b a vss vss sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n.ends\n"
    ports, lines = noise.subckt_body(text, "cell")
    assert ports == ["a", "b", "vdd", "vss"]
    assert lines == ["xm b a vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15"]
    assert noise.body_nets(lines) == {"b", "a", "vss", "sky130_fd_pr__nfet_01v8"}


RAW = """Title: bias
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 1
Variables:
	0	frequency	frequency grid=3
	1	onoise.m.xa.msky130_fd_pr__nfet_01v8	voltage-density
	2	onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf	voltage-density
	3	onoise.m.xa.msky130_fd_pr__nfet_01v8.id	voltage-density
	4	onoise_r.xr.rbody_thermal	voltage-density
	5	onoise_spectrum	voltage-density
Values:
 0	1e5
	3e-6
	2e-6
	1e-6
	2e-6
	3e-6
"""


def test_device_shares_rank_the_mechanisms(tmp_path):
    path = tmp_path / "devices.raw"
    path.write_text(RAW)
    shares = noise.device_shares(path)
    assert [name for name, _ in shares] == ["onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf", "onoise_r.xr.rbody_thermal",
                                           "onoise.m.xa.msky130_fd_pr__nfet_01v8.id"]
    assert [share for _, share in shares] == pytest.approx([4 / 9, 4 / 9, 1 / 9])


def test_device_shares_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "devices.raw"
    path.write_text(RAW.replace("onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(ngspice.SimulationError):
        noise.device_shares(path)
    path.write_text("Title: nothing\n")
    with pytest.raises(ngspice.SimulationError):
        noise.device_shares(path)


def test_lsb_partner_prefers_a_run_already_made():
    # the band search's fine 32 lies six codes from 26
    assert noise.lsb_partner(26, [32, 26, 27]) == 32
    assert noise.lsb_partner(26, [26, 27, 40, 18]) == 18
    assert noise.lsb_partner(30, [32, 30]) == 22
    assert noise.lsb_partner(3, [3]) == 11


def test_settling_error_reads_the_period_around_the_instant():
    periods = 1.3e-9 * (1 - 0.01 * np.exp(-np.arange(40) / 2.0))
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    # the fifth period is short by 1 % exp(-2)
    assert noise.settling_error(edges, (edges[4] + edges[5]) / 2) == pytest.approx(0.01 * math.exp(-2), rel=1e-3)
    assert noise.settling_error(edges, edges[30] + 1e-12) < 1e-6
    with pytest.raises(ValueError):
        noise.settling_error(edges[:5], edges[2])
    with pytest.raises(ValueError):
        noise.settling_error(edges, edges[-1] + 1e-9)


def test_relative_includes_are_anchored_at_the_netlist():
    text = ".include cells/ring.spice\n.lib '/opt/models.lib' tt\n.INC ../up.spice\nr1 a b 1k\n"
    lines = noise.anchored_includes(text, "/work/deck").splitlines()
    assert lines == [".include /work/deck/cells/ring.spice", ".lib '/opt/models.lib' tt", ".INC /work/up.spice", "r1 a b 1k"]


def step_wave(time, edges):
    """A wave that toggles between 0 and 1 at each edge, with 1 ps ramps."""
    level = np.zeros_like(time)
    for k, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 1e-12 + 0.5, 0, 1)
        level = level + (ramp if k % 2 == 0 else -ramp)
    return level


def test_chain_timing_finds_the_second_pass_of_a_lap():
    time = np.linspace(0, 2e-9, 20001)
    # a two-stage lap: a passes to b, b back to a, then b again; out comes off b's second pass
    waves = {"a": step_wave(time, [100e-12, 500e-12]), "b": step_wave(time, [300e-12, 700e-12]),
             "out": step_wave(time, [750e-12])}
    stages = [("a", "b"), ("b", "a"), ("a", "b"), ("b", "out")]
    timing = noise.Budget.chain_timing(time, waves, stages, 0.5, 0.0, "lap")
    assert timing["a", "b"][0] == pytest.approx(200e-12, abs=0.2e-12)
    assert timing["b", "a"][0] == pytest.approx(200e-12, abs=0.2e-12)
    # from b's second crossing at 700 ps, not its first at 300 ps
    assert timing["b", "out"][0] == pytest.approx(50e-12, abs=0.2e-12)


def test_chain_timing_fails_on_a_stage_that_never_switches():
    time = np.linspace(0, 1e-9, 1001)
    waves = {"a": step_wave(time, [100e-12]), "b": np.zeros_like(time)}
    with pytest.raises(ngspice.SimulationError):
        noise.Budget.chain_timing(time, waves, [("a", "b")], 0.5, 0.0, "dead")
