import os
import sys
from types import SimpleNamespace

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import model_blocks  # noqa: E402


def corner_in(spec, bench, netlist_text, comment="* cells"):
    folder = spec / bench / "tt"
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* tt\n.param corner_factor=1\n")
    netlist.write_text(f"{comment}\n{netlist_text}")
    return SimpleNamespace(header=str(header), netlist=str(netlist), folder=str(folder))


@pytest.fixture
def runs(monkeypatch):
    made = []

    def simulate(folder, name, text):
        made.append(folder)
        with open(os.path.join(folder, "result.txt"), "w") as handle:
            handle.write(f"{len(made)}\n")
        return folder, 10.0 * len(made), 100.0

    monkeypatch.setattr(model_blocks, "simulate", simulate)
    return made


def deck(corner):
    return ["* pulse", f".include {corner.header}", f".include {corner.netlist}", "R1 a 0 1k"]


def test_an_identical_deck_of_the_other_bench_is_copied(tmp_path, runs):
    lane = corner_in(tmp_path, "lane", "R1 a b 1k\n", "* The cells of bench lane")
    model = corner_in(tmp_path, "model", "R1 a b 1k\n", "* The cells of bench model")
    first = model_blocks.run_deck(lane, "pulse", deck(lane))
    second = model_blocks.run_deck(model, "pulse", deck(model))
    assert len(runs) == 1
    assert first[1] == second[1] == 10.0
    with open(os.path.join(second[0], "result.txt")) as handle:
        assert handle.read() == "1\n"
    assert second[0] == os.path.join(model.folder, "pulse")


def test_a_changed_netlist_or_deck_runs_again(tmp_path, runs):
    lane = corner_in(tmp_path, "lane", "R1 a b 1k\n")
    model = corner_in(tmp_path, "model", "R1 a b 2k\n")
    model_blocks.run_deck(lane, "pulse", deck(lane))
    model_blocks.run_deck(model, "pulse", deck(model))
    model_blocks.run_deck(model, "pulse", deck(model) + ["C1 a 0 1p"])
    assert len(runs) == 3


def test_an_unshared_deck_always_runs(tmp_path, runs):
    lane = corner_in(tmp_path, "lane", "R1 a b 1k\n")
    model_blocks.run_deck(lane, "lane", deck(lane), shared=False)
    model_blocks.run_deck(lane, "lane", deck(lane), shared=False)
    assert len(runs) == 2
    assert not os.path.exists(model_blocks.shared_runs(lane))
