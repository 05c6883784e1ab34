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
LOGIC_DECK = ROOT / "tests/cases/cosim/logic.spice"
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


def run_deck(deck, work, model_line, table):
    work.mkdir()
    ngspice.run(deck.read_text().replace("@MODEL@", model_line), work, deck.stem)
    return np.loadtxt(work / table)


def both_shims(tmp_path, library, top, sources, parameters, plusargs, deck, table):
    """The deck's table through the library that make cosim builds and through Icarus, at every time point."""
    for tool in ("verilator", "iverilog", "ngspice", "make"):
        assert shutil.which(tool), f"{tool} is not installed"

    # build the library as make cosim does
    say(f"building {library} with Verilator")
    build = tmp_path / "build"
    result = subprocess.run(["make", "-C", str(ROOT), f"COSIM_DIR={build}", f"{build}/{library}.so"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # compile the same logic for Icarus with the settings as parameters
    say(f"compiling {top} with Icarus")
    icarus = tmp_path / "icarus"
    icarus.mkdir()
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(icarus / "logic.vvp"),
                             *(f"-P{top}.{key}={value}" for key, value in parameters.items()),
                             *map(str, sources)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # run both through d_cosim
    say(f"running {deck.name} on Icarus")
    reference = run_deck(deck, icarus / "run", 'simulation="ivlng" sim_args=["../logic.vvp"]', table)
    say(f"running {deck.name} on Verilator")
    shutil.copyfile(build / f"{library}.so", tmp_path / f"{library}.so")
    arguments = " ".join(f'"+{key}:{value}"' for key, value in plusargs.items())
    table_values = run_deck(deck, tmp_path / "verilator", f'simulation="../{library}.so" sim_args=[{arguments}]',
                            table)
    assert table_values.shape == reference.shape
    return reference, table_values, icarus / "run", tmp_path / "verilator"


def levels(table, columns):
    """Codes of groups of logic-level columns of a wrdata table, most significant first."""
    bits = np.round(table[:, [2 * k + 1 for k in columns]] / 1.8)
    return bits @ (2 ** np.arange(len(columns) - 1, -1, -1))


def test_verilator_gives_the_codes_of_icarus(tmp_path):
    sources = [ROOT / "rtl" / f"{module}.sv" for module in model.TRACK_MODULES]
    reference, codes, _, _ = both_shims(
        tmp_path, model.TRACK_LIBRARY, "molinj_track", sources,
        {"PRESET_WORD": PRESET_WORD, "PRESET_DLY": PRESET_DLY},
        {"preset_word": PRESET_WORD, "preset_dly": PRESET_DLY}, TRACK_DECK, "codes.dat")

    # compare every time point
    assert np.array_equal(codes, reference)
    fine = np.unique(levels(codes, range(6)))
    dly = np.unique(levels(codes, range(6, 11)))
    say(f"fine codes {fine.astype(int).tolist()}, trims {dly.astype(int).tolist()}")
    assert len(fine) > 2 and len(dly) > 2


def timed_events(path, after):
    """The wrapper's log lines from a time on, each kind in its own order."""
    kinds = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[0] != "entry" and int(fields[1]) > after:
            kinds.setdefault(fields[0], []).append(line)
    return kinds


def test_verilator_gives_the_logic_of_icarus(tmp_path):
    sources = [model.LOGIC_WRAPPER, *sorted(path for path in (ROOT / "rtl").glob("*.sv")
                                            if path.name != "molinj_track.sv")]
    reference, outputs, icarus, verilator = both_shims(
        tmp_path, "model_logic_r1000", "model_logic", sources,
        {"REFRESH_CYCLES": 1000, "CAL_ENTRY": 7, "EVENTS": '"logic.events"'},
        {"events": "logic.events", "cal_entry": 7}, LOGIC_DECK, "outputs.dat")

    # compare every time point and the log from the reset's release on
    assert np.array_equal(outputs, reference)
    released = 100000
    assert timed_events(verilator / "logic.events", released) == timed_events(icarus / "logic.events", released)
    bands = np.unique(levels(outputs, range(5, 9)))
    say(f"bands {bands.astype(int).tolist()}, go rises {int(np.sum(np.diff(levels(outputs, [3])) > 0))} times")
    assert len(bands) > 2
