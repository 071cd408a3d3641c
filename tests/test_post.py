import pytest

from tdc import post

LSB = 250e-12


def arrivals(delays, start=2.5e-9):
    times, lines = [start], []
    for delay in delays:
        times.append(times[-1] + delay)
    for k, time in enumerate(times):
        lines.append(f"arrival{k}            =  {time:.6e}")
    return "\n".join(lines) + "\n"


def run(tmp_path, monkeypatch, text, figure):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return post.main([figure])


def test_dnl_from_a_log(tmp_path, monkeypatch, capsys):
    delays = [LSB] * 32
    delays[7] = 1.2 * LSB
    assert run(tmp_path, monkeypatch, arrivals(delays), "dnl") == 0
    printed = capsys.readouterr().out
    mean = sum(delays) / 32
    assert f"dnl_lsb = {1.2 * LSB / mean - 1:.6g}" in printed
    assert "mean_tap_ps = 251.5" in printed


def test_dnl_with_an_arrival_missing(tmp_path, monkeypatch):
    text = arrivals([LSB] * 32).replace("arrival20 ", "arrivalxx ")
    assert run(tmp_path, monkeypatch, text, "dnl") == 1


def test_dnl_with_a_failed_measure(tmp_path, monkeypatch):
    text = arrivals([LSB] * 32).replace("arrival20            =  ", "arrival20 = failed ")
    assert run(tmp_path, monkeypatch, text, "dnl") == 1


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["dnl"]) == 1
