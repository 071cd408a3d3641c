import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/ulltick_model.sv", "rtl/tdc_ctrl.sv"]
BENCHES = {"failures": "benches/logic_tb.sv", "reset_unknown": "benches/logic_reset_tb.sv"}


class BenchError(RuntimeError):
    pass


def final_count(output, name):
    """The count that a bench prints as its last line, "NAME = N"."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"the bench printed nothing, so there is no '{name}' line")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"the bench did not end with '{name} = N': {lines[-1]!r}")
    return int(match.group(1))


def run_bench(bench, folder, sources=SOURCES):
    folder.mkdir(parents=True, exist_ok=True)
    stem = Path(bench).stem
    image = folder / f"{stem}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(bench)],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"{bench} does not compile:\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench} ended with status {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main(benches=BENCHES):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    figures = {}
    try:
        for name, bench in benches.items():
            output = run_bench(bench, folder)
            for line in output.splitlines():
                if line.startswith("FAIL") or line.startswith("unknown"):
                    print(f"{Path(bench).stem}: {line}", file=sys.stderr)
            figures[name] = final_count(output, name)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
