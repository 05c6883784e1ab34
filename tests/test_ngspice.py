"""ngspice session tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from molinj import ngspice  # noqa: E402

RC_DECK = """rc step
v1 in 0 dc 1
r1 in out 1k
c1 out 0 1p
.end
"""


def final_value(session, workdir, name):
    session.command("tran 10p 10n")
    session.command(f"wrdata {name}.dat v(out)")
    session.command("destroy all")
    time, (out,) = ngspice.read_wrdata(workdir / f"{name}.dat", 1)
    return out[-1]


def test_altered_source_sets_the_next_analysis(tmp_path):
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        first = final_value(session, tmp_path, "first")
        session.command("alter v1 dc=2")
        second = final_value(session, tmp_path, "second")
        session.command("alter v1 dc=0.5")
        third = final_value(session, tmp_path, "third")
    assert first == pytest.approx(1.0, abs=1e-6)
    assert second == pytest.approx(2.0, abs=1e-6)
    assert third == pytest.approx(0.5, abs=1e-6)
    assert (tmp_path / "rc.log").read_text().count("No. of Data Rows") == 3


def test_each_analysis_starts_from_its_own_operating_point(tmp_path):
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        final_value(session, tmp_path, "first")
        session.command("alter v1 dc=3")
        session.command("tran 10p 10n")
        session.command("wrdata start.dat v(out)")
    time, (out,) = ngspice.read_wrdata(tmp_path / "start.dat", 1)
    assert out[0] == pytest.approx(3.0, abs=1e-6)
    assert np.ptp(out) < 1e-6


def test_unknown_subcircuit_fails(tmp_path):
    deck = "broken\nx1 a b nosuch\nr1 a 0 1k\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        with ngspice.Session(deck, tmp_path, "broken") as session:
            session.command("tran 1n 10n")


def test_missing_include_fails(tmp_path):
    deck = f"missing\n.include {tmp_path / 'nowhere.spice'}\nr1 a 0 1k\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        with ngspice.Session(deck, tmp_path, "missing") as session:
            session.command("tran 1n 10n")


def test_stopped_process_fails(tmp_path):
    session = ngspice.Session(RC_DECK, tmp_path, "rc")
    session.process.kill()
    session.process.wait()
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        session.command("tran 10p 10n")
    session.close()


def test_failed_load_leaves_no_process(tmp_path, monkeypatch):
    started = []
    popen = ngspice.subprocess.Popen

    def record(*args, **kwargs):
        process = popen(*args, **kwargs)
        started.append(process)
        return process

    monkeypatch.setattr(ngspice.subprocess, "Popen", record)
    deck = "broken\nx1 a b nosuch\nr1 a 0 1k\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.Session(deck, tmp_path, "broken")
    assert len(started) == 1
    assert started[0].poll() is not None
