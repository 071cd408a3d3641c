import importlib.util
import math
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", TOOL)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

EXTRACTED = "* The cells of bench x\n* bias_core, extracted by Magic\n.subckt bias_core VDD VSS\n"


def bench_run(root, bench, corner):
    folder = root / "ulltick" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def build(root):
    for _, corner, vdd in plots.DRIFT_RUNS:
        folder = bench_run(root, "drift", f"{corner}_vdd_{vdd}")
        lines = [f"lsb_ps_at_{t}".replace("-", "m") + f" = {250 * (1 - 3e-4 * (t - 27)):.3f}" for t in plots.TEMPERATURES]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    for corner in plots.CORNERS:
        folder = bench_run(root, "sweep", corner)
        rows = [f"{(n - 4) * 125.0:.3f},{min(max((n - 4) // 2, 0), 31)}" for n in range(73)]
        (folder / "sweep.csv").write_text("interval_ps,code\n" + "\n".join(rows) + "\n")
        folder = bench_run(root, "wake", corner)
        rows = []
        for n in range(400):
            time = n * 1e-9
            total = 0.0 if time < 50.05e-9 else 30e-6 * (1 - math.exp(-(time - 50.05e-9) / 40e-9))
            rows.append(f"{time:.6e} {total:.6e} {time:.6e} 4e-06")
        (folder / "wake.txt").write_text("\n".join(rows) + "\n")
        (folder / "post.log").write_text("wake_ns = 184.2\n")
        (folder / "post.log.cmd").write_text("python3 -m tdc.post wake --release 50.05e-9 --floor-total 7.5e-6\n")


def test_every_plot_is_written(tmp_path):
    build(tmp_path)
    assert plots.main([str(tmp_path), "--label", "test run", "--out", str(tmp_path / "plots")]) == 0
    for name in plots.PLOTS:
        size = (tmp_path / "plots" / f"{name}.png").stat().st_size
        assert 0 < size < 100_000


@pytest.mark.parametrize("lost", ["drift/ff_hot_vdd_1.89/post.log", "sweep/ss_cold/sweep.csv",
                                  "wake/tt/post.log.cmd", "wake/ff_hot/cells.spice"])
def test_a_missing_input_fails(tmp_path, lost):
    build(tmp_path)
    (tmp_path / "ulltick" / "spec" / lost).unlink()
    assert plots.main([str(tmp_path), "--label", "test run", "--out", str(tmp_path / "plots")]) == 1


@pytest.mark.parametrize("text, kind", [
    (EXTRACTED, "extracted bias core"),
    (EXTRACTED + "* sampler, extracted by Magic\n", "extracted bias core and sampler"),
    ("* delay_line, extracted by Magic\n* sampler, extracted by Magic\n" + EXTRACTED,
     "extracted bias core, line and sampler"),
    (".subckt bias_core VDD VSS\n", "schematic bias core"),
])
def test_the_title_names_the_extracted_blocks(tmp_path, text, kind):
    (tmp_path / "cells.spice").write_text(text)
    assert plots.drawn_netlists(tmp_path) == kind


def test_a_run_without_a_bias_core_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt sampler VDD VSS\n")
    with pytest.raises(plots.measure.MeasureError):
        plots.drawn_netlists(tmp_path)


def test_a_missing_run_fails(tmp_path):
    assert plots.main([str(tmp_path / "nothing"), "--label", "test run", "--out", str(tmp_path / "plots")]) == 1


def model_fine(root):
    for corner in plots.CORNERS:
        folder = root / "fine" / "spec" / "model_fine" / corner
        folder.mkdir(parents=True)
        rows = [f"{(n - 32) * 250 / 16:.3f},{min(max((n - 32) // 16, 0), 31)}" for n in range(36 * 16)]
        (folder / "model_codes.csv").write_text("interval_ps,model\n" + "\n".join(rows) + "\n")
    return root / "fine"


def test_model_fine_plot_is_written(tmp_path):
    build(tmp_path)
    fine = model_fine(tmp_path)
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path), "--label", "test run", "--out", str(out), "--model-fine", str(fine)]) == 0
    assert 0 < (out / "dnl_inl_model.png").stat().st_size < 100_000


def test_model_fine_without_its_table_fails(tmp_path):
    build(tmp_path)
    fine = model_fine(tmp_path)
    (fine / "spec" / "model_fine" / "tt" / "model_codes.csv").unlink()
    assert plots.main([str(tmp_path), "--label", "test run", "--out", str(tmp_path / "plots"), "--model-fine", str(fine)]) == 1
