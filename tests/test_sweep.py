import pytest

from tdc import deck, first_shot, measure, sweep

VDD = 1.8


def table(path, shots, codes, step=0.2e-9):
    """A wrdata file as the repeated-shot deck writes it, with DONE 30 ns after each START."""
    end = shots[-1][0] + sweep.SHOT_PERIOD
    rows, time = [], 0.0
    while time < end:
        done, code = 0.0, 0
        for (start, _), value in zip(shots, codes):
            if value is not None and start + 30e-9 <= time < start + 40e-9:
                done, code = VDD, value
        bits = [VDD * ((code >> bit) & 1) for bit in range(5)]
        ovf = VDD * (code == 31)
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in [done, *bits, ovf]))
        time += step
    path.write_text("\n".join(rows) + "\n")


def shots(count):
    return [(sweep.FIRST_SHOT + n * sweep.SHOT_PERIOD, n * 125e-12) for n in range(count)]


def test_codes_of_each_shot(tmp_path):
    plan, codes = shots(4), [0, 5, 18, 31]
    table(tmp_path / "shots.txt", plan, codes)
    assert sweep.read_codes(tmp_path / "shots.txt", plan, VDD) == (codes, 4)


def test_shot_without_done(tmp_path):
    plan = shots(3)
    table(tmp_path / "shots.txt", plan, [1, None, 2])
    assert sweep.read_codes(tmp_path / "shots.txt", plan, VDD) == ([1, None, 2], 2)


def test_bit_order_is_not_swapped(tmp_path):
    plan = shots(2)
    table(tmp_path / "shots.txt", plan, [1, 16])
    codes, _ = sweep.read_codes(tmp_path / "shots.txt", plan, VDD)
    assert codes == [1, 16]


@pytest.mark.parametrize("text", ["", "1e-9 0 2\n", "0 0 0 0 0 0 0 0 0 0 0 0 0 x\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "shots.txt").write_text(text)
    with pytest.raises((deck.SimulationError, ValueError)):
        sweep.read_codes(tmp_path / "shots.txt", shots(1), VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        sweep.read_codes(tmp_path / "shots.txt", shots(1), VDD)


def test_kit_cells_come_with_their_own_subcells():
    text = deck.kit_subcircuits("x1 a b c d e f sky130_fd_sc_hd__buf_2\n", set())
    assert ".subckt sky130_fd_sc_hd__buf_2 " in text
    assert deck.kit_subcircuits("x1 a sky130_fd_sc_hd__buf_2\n", {"sky130_fd_sc_hd__buf_2"}) == ""
    with pytest.raises(deck.SimulationError):
        deck.kit_subcircuits("x1 a sky130_fd_sc_hd__nokit_9\n", set())


def test_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sweep.main([]) == 1


def test_first_shot_plan():
    shots = first_shot.plan(250e-12)
    assert [start for start, _ in shots] == pytest.approx([547.3e-9, 647.3e-9, 747.3e-9, 847.3e-9], rel=1e-12)
    assert [interval for _, interval in shots] == pytest.approx([7.625e-9, 7.5625e-9, 7.6875e-9, 7.625e-9], rel=1e-9)


def test_first_shot_codes_from_a_table(tmp_path):
    plan = first_shot.plan(250e-12)
    table(tmp_path / "shots.txt", plan, [29, 30, 30, 30])
    codes, _ = sweep.read_codes(tmp_path / "shots.txt", plan, VDD)
    assert measure.first_shot_figures(codes)["code_difference"] == 1


def test_first_shot_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert first_shot.main() == 1
