"""Jitter budget tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from molinj import ngspice, noise  # noqa: E402

F_REF = noise.F_REF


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
