"""Verilator co-simulation of the loop model's logic."""

import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import model, ngspice  # noqa: E402

TRACK_DECK = ROOT / "tests/cases/cosim/track.spice"
PRESET_WORD = 9500
PRESET_DLY = 23


def say(text):
    print(f"test_cosim: {text}", flush=True)


def built_library(folder, monkeypatch):
    """A stand-in library of the tracking logic, with the stamp make cosim writes for the sources."""
    monkeypatch.setattr(model, "COSIM_BUILD", folder)
    (folder / "track_logic.so").write_bytes(b"library")
    lines = [f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {path.relative_to(ROOT)}"
             for path in model.cosim_sources(model.TRACK_LIBRARY)]
    (folder / "track_logic.sources").write_text("\n".join(lines) + "\n")
    return lines


def test_cosim_library_is_copied_into_the_run_folder(tmp_path, monkeypatch):
    build, work = tmp_path / "build", tmp_path / "work"
    build.mkdir()
    work.mkdir()
    built_library(build, monkeypatch)
    target = model.cosim_library(model.TRACK_LIBRARY, work)
    assert target == work / "track_logic.so"
    assert target.read_bytes() == b"library"


def test_cosim_library_refuses_a_missing_build(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "COSIM_BUILD", tmp_path)
    with pytest.raises(ngspice.SimulationError, match="make cosim"):
        model.cosim_library(model.TRACK_LIBRARY, tmp_path)


def test_cosim_library_refuses_a_build_of_other_sources(tmp_path, monkeypatch):
    lines = built_library(tmp_path, monkeypatch)
    digest, name = lines[1].split("  ")
    lines[1] = f"{'0' * len(digest)}  {name}"
    (tmp_path / "track_logic.sources").write_text("\n".join(lines) + "\n")
    with pytest.raises(ngspice.SimulationError, match=f"another {name}"):
        model.cosim_library(model.TRACK_LIBRARY, tmp_path)
    (tmp_path / "track_logic.sources").write_text("\n".join(built_library(tmp_path, monkeypatch)[:-1]) + "\n")
    with pytest.raises(ngspice.SimulationError, match="another"):
        model.cosim_library(model.TRACK_LIBRARY, tmp_path)


def run_codes(work, model_line):
    work.mkdir()
    ngspice.run(TRACK_DECK.read_text().replace("@MODEL@", model_line), work, "track")
    return np.loadtxt(work / "codes.dat")


def test_verilator_gives_the_codes_of_icarus(tmp_path):
    for tool in ("verilator", "iverilog", "ngspice", "make"):
        assert shutil.which(tool), f"{tool} is not installed"

    # build the tracking library as make cosim does
    say("building the tracking logic with Verilator")
    build = tmp_path / "build"
    result = subprocess.run(["make", "-C", str(ROOT), f"COSIM_DIR={build}", f"{build}/track_logic.so"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # compile the same logic for Icarus with the presets as parameters
    say("compiling the tracking logic with Icarus")
    icarus = tmp_path / "icarus"
    icarus.mkdir()
    sources = [str(ROOT / "rtl" / f"{module}.sv") for module in model.TRACK_MODULES]
    result = subprocess.run(["iverilog", "-g2012", "-s", "molinj_track", "-o", str(icarus / "track.vvp"),
                             f"-Pmolinj_track.PRESET_WORD={PRESET_WORD}", f"-Pmolinj_track.PRESET_DLY={PRESET_DLY}",
                             *sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # run both through d_cosim
    say("running the deck on Icarus")
    reference = run_codes(icarus / "run", 'simulation="ivlng" sim_args=["../track.vvp"]')
    say("running the deck on Verilator")
    shutil.copyfile(build / "track_logic.so", tmp_path / "track_logic.so")
    codes = run_codes(tmp_path / "verilator",
                      f'simulation="../track_logic.so" sim_args=["+preset_word:{PRESET_WORD}" "+preset_dly:{PRESET_DLY}"]')

    # compare every time point
    assert codes.shape == reference.shape
    assert np.array_equal(codes, reference)
    fine = np.unique(np.round(codes[:, 1:12:2] / 1.8) @ (2 ** np.arange(5, -1, -1)))
    dly = np.unique(np.round(codes[:, 13:22:2] / 1.8) @ (2 ** np.arange(4, -1, -1)))
    say(f"fine codes {fine.astype(int).tolist()}, trims {dly.astype(int).tolist()}")
    assert len(fine) > 2 and len(dly) > 2
