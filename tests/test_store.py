"""Block store tests."""

import shutil
import threading
import time
import types

import pytest

from molinj import model, store

HEADER = "* tt_25C_1v80\n.option seed=1\n.temp 25\n.param vdd=1.8\n"
NETLIST = "* The cells of bench model\n.subckt ring run r1 vdd vss\nc1 r1 vss 2f\n.ends\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for name, text in (("spice/ring.spice", ".subckt ring\n.ends\n"), ("molinj/model.py", "F_REF = 50e6\n"),
                       ("benches/injection.py", "RATIOS = (15, 8)\n"), ("benches/loop.py", "BAND_STEP = 1.11\n"),
                       ("benches/lib/track_cosim.spice", "* cosim\n"), ("model/oscillator.va", "// phase\n")):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_25C_1v80")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    return root


def key(root):
    return store.Store(root / "blocks", store.inputs_digest(root)).key("injection", ("injection_part", (15,)))


def test_key_follows_the_sources_the_netlist_the_header_and_the_corner(project, monkeypatch):
    print("one key, then each input changed in turn")
    first = key(project)
    assert key(project) == first

    (project / "spice/ring.spice").write_text(".subckt ring\nc1 r1 0 1f\n.ends\n")
    spice = key(project)
    assert spice != first

    netlist = project.parent / "cells.spice"
    netlist.write_text(NETLIST.replace("2f", "3f"))
    cells = key(project)
    assert cells != spice

    header = project.parent / "header.spice"
    header.write_text(HEADER.replace(".temp 25", ".temp 26"))
    temperature = key(project)
    assert temperature != cells

    monkeypatch.setenv("SIGNOFF_CORNER", "ss_125C_1v71")
    corner = key(project)
    assert corner != temperature

    print("the bench's title lines and a ratio's .param ratio leave the key as it is")
    header.write_text(HEADER.replace(".temp 25", ".temp 26").replace("* tt_25C_1v80", "* tt_25C_1v80 ratio=15")
                      + ".param ratio=15\n")
    netlist.write_text(NETLIST.replace("2f", "3f").replace("bench model", "bench loop"))
    assert key(project) == corner

    print("a copy of the project in another folder")
    copy = project.parent / "patched"
    shutil.copytree(project, copy)
    assert key(copy) != corner

    print("the part's own arguments")
    blocks = store.Store(project / "blocks", store.inputs_digest(project))
    assert blocks.key("injection", ("injection_part", (8,))) != corner


def counted(value, calls):
    def measure():
        calls.append(value)
        return value, 2.5
    return measure


def test_half_written_entries_are_never_read(tmp_path):
    blocks = store.Store(tmp_path / "blocks", "inputs")
    path = blocks.folder / f"{blocks.key('samplers', ())}.entry"
    blocks.folder.mkdir()

    print("a temporary file that a killed run left is ignored, and the part is measured")
    (blocks.folder / ".partial-killed").write_bytes(b"\x80\x05half")
    calls = []
    assert blocks.fetch("samplers", (), counted({"early": 14e-12}, calls)) == ({"early": 14e-12}, 2.5, False)
    assert blocks.fetch("samplers", (), counted({"early": 0.0}, calls)) == ({"early": 14e-12}, 2.5, True)
    assert len(calls) == 1

    print("an entry cut short fails the reader")
    path.write_bytes(path.read_bytes()[:20])
    with pytest.raises(store.EntryError):
        blocks.fetch("samplers", (), counted({"early": 0.0}, calls))
    assert len(calls) == 1


def test_a_failed_measurement_leaves_no_entry(tmp_path):
    blocks = store.Store(tmp_path / "blocks", "inputs")

    def failing():
        raise RuntimeError("ngspice exited 1")

    with pytest.raises(RuntimeError):
        blocks.fetch("bias filter", ("bias_poles", (12, 38)), failing)
    assert not list(blocks.folder.glob("*.entry"))
    calls = []
    assert blocks.fetch("bias filter", ("bias_poles", (12, 38)), counted(219e-9, calls))[2] is False
    assert calls == [219e-9]


def test_a_second_run_waits_for_the_first_and_reads(tmp_path):
    print("two runs ask for the same part at once")
    blocks = store.Store(tmp_path / "blocks", "inputs")
    started, results, calls = threading.Event(), [], []

    def slow():
        started.set()
        time.sleep(0.5)
        calls.append("first")
        return 8.23, 8.23

    first = threading.Thread(target=lambda: results.append(blocks.fetch("injection", (15,), slow)))
    first.start()
    started.wait()
    second = blocks.fetch("injection", (15,), counted(0.0, calls))
    first.join()
    assert results == [(8.23, 8.23, False)]
    assert second == (8.23, 8.23, True)
    assert calls == ["first"]


def test_a_part_found_on_the_way_is_stored_once(tmp_path):
    blocks = store.Store(tmp_path / "blocks", "inputs")
    blocks.offer("ring and pulse gate", ((15,),), {"band": 12}, 1.5)
    blocks.offer("ring and pulse gate", ((15,),), {"band": 0}, 9.0)
    assert blocks.fetch("ring and pulse gate", ((15,),), counted({}, [])) == ({"band": 12}, 1.5, True)


class FakeBlocks(model.Blocks):
    """Blocks whose measurements are made up, counting each call."""

    def __init__(self, work, blocks_store):
        super().__init__(types.SimpleNamespace(vdd=1.8), None, work, 0.0, 0.0, 0.1, (215e6, 1.11),
                         store=blocks_store)
        self.work.mkdir(parents=True)
        self.calls = []

    def codes(self, ratio):
        self.calls.append(("codes", ratio))
        band = 12 if ratio == 15 else 7
        delays = {"trim_step": 10e-12, "refs": 2.2e-9, "buffer": 0.2e-9}
        self.points[band, 32] = model.CorePoint(band, 32, ratio * 50e6, delays, (0.9, 0.8))
        return band, 38, self.points[band, 32], 0.00225

    def sampler_instants(self):
        self.calls.append(("samplers",))
        return {"early": 14e-12, "lag": -76e-12}

    def bias_poles(self, band, fine):
        self.calls.append(("poles", band, fine))
        return 219e-9

    def standby_bias(self, band, fine, fine_gain):
        self.calls.append(("standby", band, fine))
        return model.StandbyFit(-1.455, 3.1e-9, -7e-4, 40e-9, 2.5e-4, 13e-9)

    def injection_part(self, ratio):
        self.calls.append(("injection", ratio))
        fit = model.InjectionFit(2.6e9, 0.75, 2.9, 8.0, 0.42, 2.7, 6.4e-12, 0.08e-9, 0.49e-9)
        return {8: fit}, 1 / (ratio * 50e6) / 10, (-20e-12, 90e-12), {f"c_delta_model_n{ratio}_w8.csv": "delta\n"}


def test_a_second_measurement_reads_every_part_and_a_single_ratio_shares_its_own(tmp_path):
    blocks_store = store.Store(tmp_path / "blocks", "inputs")
    first = FakeBlocks(tmp_path / "first", blocks_store)
    measured = first.measure((15, 8))
    assert [name for name, value in model.part_figures(first) if name.endswith("_read") and value != "0"] == []

    print("the same ratios again: every part is read, and the points stay for later static points")
    second = FakeBlocks(tmp_path / "second", blocks_store)
    again = second.measure((15, 8))
    assert second.calls == []
    assert again == measured
    assert second.points == first.points
    assert second.standby_fit == first.standby_fit
    assert (tmp_path / "second/c_delta_model_n8_w8.csv").read_text() == "delta\n"
    figures = dict(model.part_figures(second))
    assert all(figures[f"{part.replace(' ', '_')}_read"] == "1" for part in model.PARTS)

    print("N = 15 alone reads its codes, the samplers, the bias filter and its c(delta)")
    alone = FakeBlocks(tmp_path / "alone", blocks_store)
    assert alone.measure([15])[15] == measured[15]
    assert alone.calls == []

    print("N = 8 alone shares the samplers and its c(delta), and measures its own codes and bias filter")
    low = FakeBlocks(tmp_path / "low", blocks_store)
    low.measure([8])
    assert low.calls == [("codes", 8), ("poles", 7, 38), ("standby", 7, 32)]
