import pytest

from tdc import deck, measure, sweep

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
    shots = sweep.first_shots(250e-12)
    period = sweep.SHOT_PERIOD
    assert [start for start, _ in shots] == pytest.approx([547.3e-9 + n * period for n in range(4)], rel=1e-12)
    assert [interval for _, interval in shots] == pytest.approx([7.625e-9, 7.5625e-9, 7.6875e-9, 7.625e-9], rel=1e-9)
    assert [interval for _, interval in sweep.first_shots(250e-12, -0.5)] == pytest.approx(
        [7.5e-9, 7.4375e-9, 7.5625e-9, 7.5e-9], rel=1e-9)


def test_sweep_follows_the_first_shots():
    first, shots = sweep.plan(300e-12, [-600e-12, -450e-12, -300e-12])
    starts = [start for start, _ in first + shots]
    assert starts == pytest.approx([547.3e-9 + n * sweep.SHOT_PERIOD for n in range(7)], rel=1e-12)
    assert [interval for _, interval in shots] == [-600e-12, -450e-12, -300e-12]
    assert first[0][1] == pytest.approx(9.15e-9, rel=1e-9)


def test_first_shot_codes_from_a_table(tmp_path):
    first, shots = sweep.plan(250e-12, [0.0, 125e-12])
    table(tmp_path / "shots.txt", first + shots, [29, 30, 30, 30, 0, 1])
    codes, results = sweep.read_codes(tmp_path / "shots.txt", first, VDD)
    assert measure.first_shot_figures(codes)["code_difference"] == 1
    assert results == 4
    assert sweep.read_codes(tmp_path / "shots.txt", shots, VDD) == ([0, 1], 2)


def test_results_count_a_second_done(tmp_path):
    plan = shots(2)
    table(tmp_path / "shots.txt", plan, [3, 4])
    text = (tmp_path / "shots.txt").read_text().splitlines()
    # a second DONE pulse 60 ns into the first shot
    extra = []
    for line in text:
        words = line.split()
        time = float(words[0])
        if plan[0][0] + 60e-9 <= time < plan[0][0] + 70e-9:
            words[1] = f"{VDD:.6e}"
        extra.append(" ".join(words))
    (tmp_path / "shots.txt").write_text("\n".join(extra) + "\n")
    assert sweep.read_codes(tmp_path / "shots.txt", plan, VDD) == ([3, 4], 3)
