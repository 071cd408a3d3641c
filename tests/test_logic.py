import os
import subprocess
import sys

import pytest

from tdc import logic

CASES = "tests/cases"


def test_benches_around_the_model(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "tdc.logic"], cwd=logic.ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknown = 0"], result.stderr
    assert (tmp_path / "logic_tb.log").is_file() and (tmp_path / "logic_reset_tb.log").is_file()


def test_final_count():
    assert logic.final_count("checks = 1925\nfailures = 12\n\n", "failures") == 12
    assert logic.final_count("samples = 14\nreset_unknown = 0", "reset_unknown") == 0


@pytest.mark.parametrize("output", [
    "",
    "checks = 3\n",
    "failures = 0\nFAIL at 10 ps: late\n",
    "failures = two\n",
    "failures = -1\n",
    "reset_unknown = 0\n",
])
def test_final_count_missing_or_garbled(output):
    with pytest.raises(logic.BenchError):
        logic.final_count(output, "failures")


def test_count_passes_through(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main({"failures": f"{CASES}/logic_three_failures.sv"}) == 0
    captured = capsys.readouterr()
    assert captured.out == "failures = 3\n"
    assert "FAIL at 10 ps: first" in captured.err


@pytest.mark.parametrize("bench", ["logic_syntax_error", "logic_fatal", "logic_no_count"])
@pytest.mark.parametrize("broken_first", [True, False])
def test_broken_bench_prints_no_figure(tmp_path, monkeypatch, capsys, bench, broken_first):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    broken = ("failures", f"{CASES}/{bench}.sv")
    sound = ("reset_unknown", "benches/logic_reset_tb.sv")
    benches = dict([broken, sound] if broken_first else [sound, broken])
    assert logic.main(benches) == 1
    assert capsys.readouterr().out == ""
