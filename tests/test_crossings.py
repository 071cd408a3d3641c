import pytest

from tdc import crossings

LIMITS = """
kind = "models"

[[spec]]
name = "lsb_drift"
figure = "drift.lsb_drift_pct"
max = 2.0
"""


def post_log(drift, lsb=250.0):
    return f"lsb_ps_at_m20 = {lsb * 1.01:.6g}\nlsb_ps_at_27 = {lsb:.6g}\nlsb_drift_pct = {drift:.6g}\n"


def make_runs(tmp_path, logs):
    """Run folders as signoff sim lays them out, one post.log each (None for a run whose post printed nothing)."""
    bench = tmp_path / "out" / "spec" / "drift"
    for name, text in logs.items():
        (bench / name).mkdir(parents=True)
        (bench / name / "run.log").write_text("temp_c = 27\n")
        if text is not None:
            (bench / name / "post.log").write_text(text)
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return str(tmp_path / "out"), str(limits)


def crossings_main(out, limits, corners, supplies):
    return crossings.main([out, "--corners", corners, "--supplies", supplies, "--limits", limits])


def test_limit_from_the_specification_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS + '\n[[spec]]\nname = "lsb_drift_stretch"\nfigure = "drift.lsb_drift_pct"\nmax = 0.5\n')
    assert crossings.drift_limit(path) == 2.0
    path.write_text('[[spec]]\nname = "wake_up"\nmax = 500\n')
    with pytest.raises(crossings.measure.MeasureError):
        crossings.drift_limit(path)


def test_crossing_table(tmp_path, capsys):
    out, limits = make_runs(tmp_path, {
        "tt_rc_high_vdd_1.71": post_log(2.54, 288.2),
        "tt_rc_high_vdd_1.8": post_log(1.9, 266.9),
        "ff_rc_high_vdd_1.71": post_log(0.8, 245.7),
        "ff_rc_high_vdd_1.8": post_log(2.01, 227.2),
    })
    assert crossings_main(out, limits, "ff_rc_high,tt_rc_high", "1.71,1.80") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["ff_rc_high", "1.71", "0.80", "245.7", "met"]
    assert lines[2].split() == ["ff_rc_high", "1.8", "2.01", "227.2", "missed"]
    assert lines[3].split() == ["tt_rc_high", "1.71", "2.54", "288.2", "missed"]
    assert lines[4].split() == ["tt_rc_high", "1.8", "1.90", "266.9", "met"]
    assert lines[5] == "2 of 4 met"


def test_crossing_rows_keep_corner_and_supply_apart(tmp_path):
    out, limits = make_runs(tmp_path, {
        "tt_rc_low_vdd_1.71": post_log(1.0, 300.0),
        "tt_rc_low_vdd_1.89": post_log(3.0, 200.0),
    })
    rows = crossings.crossing_rows(out, ["tt_rc_low"], [1.89, 1.71], 2.0)
    assert [(supply, figures, verdict) for _, supply, figures, verdict in rows] == [
        (1.89, (3.0, 200.0), "missed"), (1.71, (1.0, 300.0), "met")]


def test_crossing_without_a_figure_fails(tmp_path, capsys):
    out, limits = make_runs(tmp_path, {
        "tt_rc_low_vdd_1.8": post_log(1.0),
        "tt_rc_low_vdd_1.89": None,
    })
    assert crossings_main(out, limits, "tt_rc_low", "1.8") == 0
    assert crossings_main(out, limits, "tt_rc_low", "1.8,1.89") == 1
    assert "tt_rc_low 1.89 - - no figure" in " ".join(capsys.readouterr().out.split())
    assert crossings_main(out, limits, "tt_rc_low,ss_rc_low", "1.8") == 1


@pytest.mark.parametrize("text", [
    "post: 4 temperatures, and arrivals that do not pair with them\n",
    "lsb_ps_at_27 = 250\nlsb_drift_pct = nan\n",
    "lsb_ps_at_27 = 250\n",
    "lsb_ps_at_27 = -250\nlsb_drift_pct = 1.0\n",
])
def test_garbled_post_log_is_no_figure(tmp_path, text):
    out, limits = make_runs(tmp_path, {"ss_rc_low_vdd_1.71": text})
    assert crossings_main(out, limits, "ss_rc_low", "1.71") == 1


def test_missing_run_folder_fails(tmp_path):
    _, limits = make_runs(tmp_path, {})
    assert crossings_main(str(tmp_path / "nowhere"), limits, "tt_rc_low", "1.8") == 1


def test_sample_statistics_known_answer():
    figures = crossings.sample_statistics([1.0, 3.0, 2.0], 2.0)
    assert figures["least_pct"] == 1.0
    assert figures["greatest_pct"] == 3.0
    assert figures["mean_pct"] == pytest.approx(2.0)
    assert figures["sigma_pct"] == pytest.approx(1.0)
    assert figures["mean_3sigma_pct"] == pytest.approx(5.0)
    assert figures["above_limit"] == 1
    assert figures["misses"] == 1


def test_sample_spread_in_either_order():
    rising = crossings.sample_statistics([0.5, 2.5], 2.0)
    falling = crossings.sample_statistics([2.5, 0.5], 2.0)
    for figures in (rising, falling):
        assert (figures["least_pct"], figures["greatest_pct"]) == (0.5, 2.5)
        assert figures["above_limit"] == 1


def test_sample_without_a_figure_is_a_miss():
    figures = crossings.sample_statistics([1.0, None, 1.5, None], 2.0)
    assert figures["samples"] == 4
    assert figures["with_figure"] == 2
    assert figures["above_limit"] == 0
    assert figures["misses"] == 2
    with pytest.raises(crossings.measure.MeasureError):
        crossings.sample_statistics([1.0, None], 2.0)


def test_mismatch_table(tmp_path, capsys):
    out, limits = make_runs(tmp_path, {
        "tt_sample_30002": post_log(2.4, 262.0),
        "tt_sample_30001": post_log(1.2, 268.0),
        "tt_sample_30003": post_log(0.9, 270.0),
    })
    assert crossings.main([out, "--samples", "3", "--limits", limits]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[1:4]] == ["30001", "30002", "30003"]
    assert lines[2].split() == ["30002", "2.40", "262.0", "missed"]
    assert "spread 0.90 to 2.40 %, mean 1.50 %" in lines[4]
    assert lines[5].startswith("1 of 3 samples missed: 1 above 2 %, 0 with no figure")


def test_mismatch_with_a_sample_short_fails(tmp_path, capsys):
    out, limits = make_runs(tmp_path, {
        "tt_sample_30001": post_log(1.2),
        "tt_sample_30002": post_log(1.4),
        "tt_sample_30003": None,
    })
    assert crossings.main([out, "--samples", "4", "--limits", limits]) == 1
    assert "2 of 4 samples missed: 0 above 2 %, 2 with no figure" in capsys.readouterr().out
    assert crossings.main([out, "--samples", "2", "--limits", limits]) == 1


def test_needs_one_mode():
    with pytest.raises(SystemExit):
        crossings.main(["out"])
    with pytest.raises(SystemExit):
        crossings.main(["out", "--samples", "2", "--corners", "tt"])
