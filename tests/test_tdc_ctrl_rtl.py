import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/rtl/tdc_ctrl_tb.sv", ROOT / "rtl/tdc_ctrl.sv"]


def run_bench(tmp_path):
    image = tmp_path / "tdc_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figure(lines, name):
    values = [int(m.group(1)) for line in lines
              if (m := re.fullmatch(rf"{name} = (\d+)", line.strip()))]
    assert values, f"no '{name} = N' line in the bench output"
    return values[-1]


def final_failures(output):
    lines = [line for line in output.splitlines() if line.strip()]
    assert lines, "the bench printed nothing"
    match = re.fullmatch(r"failures = (\d+)", lines[-1].strip())
    assert match, f"the bench did not end with a failure count: {lines[-1]!r}"
    return int(match.group(1))


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("tdc_ctrl"))


def test_no_failed_checks(output):
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert final_failures(output) == 0, "\n".join(failed)
    assert not failed


def test_checks_ran(output):
    assert figure(output.splitlines(), "checks") >= 400


def test_outputs_known_in_reset(output):
    assert figure(output.splitlines(), "reset_unknown") == 0


def test_missing_count_fails():
    with pytest.raises(AssertionError):
        final_failures("checks = 437\nreset_unknown = 0\n")
    with pytest.raises(AssertionError):
        final_failures("")
    with pytest.raises(AssertionError):
        final_failures("failures = 0\nFAIL at 10 ps: late\n")
    assert final_failures("checks = 3\nfailures = 2\n") == 2
