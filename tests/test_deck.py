from pathlib import Path

import pytest

from tdc import deck

CASES = Path(__file__).parent / "cases"


def test_wire_loads_read_each_net_and_value():
    loads = deck.wire_loads(CASES / "wire_loads.spice")
    assert loads == {"launched": "14.7f", "q3": "3.2f"}


def test_load_lines_give_the_bench_the_macro_loads():
    text = deck.load_lines(["q3", "launched"], CASES / "wire_loads.spice")
    assert text.splitlines() == ["cwq3 q3 0 3.2f", "cwlaunched launched 0 14.7f"]


def test_the_macro_netlist_loads_every_net_that_the_model_benches_name():
    nets = ["arm", "launched", "hit"] + [f"q{k}" for k in range(32)]
    assert len(deck.load_lines(nets).splitlines()) == len(nets)


def test_a_net_without_a_load_fails():
    with pytest.raises(deck.SimulationError, match="hit"):
        deck.load_lines(["hit"], CASES / "wire_loads.spice")


def test_a_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(deck.SimulationError):
        deck.wire_loads(CASES / "wire_loads_garbled.spice")
    with pytest.raises(OSError):
        deck.wire_loads(tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt top A\n.ends top\n")
    with pytest.raises(deck.SimulationError):
        deck.wire_loads(empty)
