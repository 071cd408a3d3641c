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


def drift_log(lsb_by_temp):
    lines = []
    for temperature, lsb in lsb_by_temp.items():
        lines.append(f"temp_c = {temperature}")
        lines += arrivals([lsb] * 32).splitlines()
    return "\n".join(lines) + "\n"


def test_drift_from_a_log(tmp_path, monkeypatch, capsys):
    table = {-20: 0.985 * LSB, 27: LSB, 85: 1.01 * LSB}
    assert run(tmp_path, monkeypatch, drift_log(table), "drift") == 0
    printed = capsys.readouterr().out
    assert "lsb_drift_pct = 1.5\n" in printed
    assert "lsb_ps_at_m20 = 246.25" in printed


def test_drift_with_a_temperature_short(tmp_path, monkeypatch):
    text = drift_log({-20: LSB, 27: LSB, 85: LSB}).replace("arrival5 ", "arrivalxx ", 1)
    assert run(tmp_path, monkeypatch, text, "drift") == 1


def wake_rows(tau, final, reference, release=50e-9, end=1.5e-6, points=3000):
    import math
    rows = []
    for n in range(points + 1):
        time = end * n / points
        share = 0.0 if time < release else 1 - math.exp(-(time - release) / tau)
        rows.append(f"{time:.6e} {final * share:.6e} {time:.6e} {reference * share:.6e}")
    return "\n".join(rows) + "\n"


WAKE = ["wake", "--release", "50e-9", "--floor-total", "7.5e-6", "--floor-reference", "1e-6"]


def test_wake_from_a_table(tmp_path, monkeypatch, capsys):
    import math
    (tmp_path / "wake.txt").write_text(wake_rows(40e-9, 30e-6, 4e-6))
    assert run(tmp_path, monkeypatch, "", WAKE[0]) == 1
    (tmp_path / "run.log").write_text("")
    assert post.main(WAKE) == 0
    printed = capsys.readouterr().out
    wake_ns = float(printed.split("wake_ns = ")[1].split()[0])
    assert wake_ns == pytest.approx(40 * math.log(100), abs=1)


def test_dead_reference_gives_the_run_length(tmp_path, monkeypatch, capsys):
    (tmp_path / "wake.txt").write_text(wake_rows(40e-9, 30e-6, 0.2e-6))
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(WAKE) == 0
    assert "wake_ns = 1450\n" in capsys.readouterr().out


def test_wake_with_a_garbled_table(tmp_path, monkeypatch):
    (tmp_path / "wake.txt").write_text("1e-9 2e-6 1e-9\n")
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(WAKE) == 1
    assert post.main(["wake"]) == 1


def jitter_run(tmp_path, monkeypatch, unit_noise=1.2023e-8, stage_rows=None):
    sweep = [10 ** (3 + n / 20) for n in range(161)]
    log = (f"itotal_a = 3e-05\nunit_ohm = 8724\nstage_delay_s = 2.5e-10\nslew_v_per_s = 6e+09\n"
           f"unit_noise = {unit_noise}\n")
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "stage_noise.txt").write_text(stage_rows or "".join(f" {f:.10e}  1e-08 \n" for f in sweep))
    (tmp_path / "itotal_noise.txt").write_text("".join(f" {f:.10e}  4e-12 \n" for f in sweep))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return post.main(["jitter"])


def test_jitter_of_flat_spectra(tmp_path, monkeypatch, capsys):
    import math
    assert jitter_run(tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    stage = 1e-8 * math.sqrt(1e11 - 1 / (2 * math.pi * 2.5e-10)) / 6e9
    bias = 32 * 2.5e-10 * 4e-12 * math.sqrt(1 / (64 * 2.5e-10) - 1e3) / 3e-5
    assert float(printed["jitter_stage_fs"]) == pytest.approx(stage * 1e15, rel=1e-4)
    assert float(printed["jitter_bias_ps"]) == pytest.approx(bias * 1e12, rel=1e-4)
    assert float(printed["jitter_fullscale_ps"]) == pytest.approx(math.hypot(math.sqrt(32) * stage, bias) * 1e12, rel=1e-4)
    assert float(printed["poly_noise_ratio"]) == pytest.approx(1, abs=0.01)


def test_jitter_with_silent_resistors(tmp_path, monkeypatch):
    assert jitter_run(tmp_path, monkeypatch, unit_noise=0) == 1


def test_jitter_with_a_garbled_spectrum(tmp_path, monkeypatch):
    assert jitter_run(tmp_path, monkeypatch, stage_rows="1e3 1e-8 1e3\n") == 1


def test_jitter_without_its_spectra(tmp_path, monkeypatch):
    jitter_run(tmp_path, monkeypatch)
    (tmp_path / "itotal_noise.txt").unlink()
    assert post.main(["jitter"]) == 1
