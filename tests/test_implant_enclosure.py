import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "implant_enclosure.py"
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)


def run(*defines):
    args = ["klayout", "-b"]
    for define in defines:
        args += ["-rd", define]
    return subprocess.run(args + ["-r", str(CHECK)], capture_output=True, text=True, timeout=120)


def counts(result):
    found = dict(re.findall(r"^(nsd\.5a|psd\.5a) = (\d+)$", result.stdout, re.M))
    return {rule: int(n) for rule, n in found.items()}


def places(result):
    return re.findall(r": (nsd\.5a|psd\.5a) at \((-?[\d.]+), (-?[\d.]+)\)", result.stdout)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(tmp_path, draw, name="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    draw(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def n_tap(cell, left, right, x0=0.0, x1=2.0, y=0.0):
    """An n-tap strip 0.41 um high from x0 to x1, its nsdm 0.125 um above and below it and
    `left` and `right` past its ends."""
    rect(cell, TAP, x0, y - 0.205, x1, y + 0.205)
    rect(cell, NSDM, x0 - left, y - 0.33, x1 + right, y + 0.33)


def p_diff(cell, left, right, x0=4.0, x1=5.0, y=0.0):
    """A p-diffusion 0.42 um high, its psdm 0.125 um above and below it and `left` and `right`
    past its ends."""
    rect(cell, DIFF, x0, y - 0.21, x1, y + 0.21)
    rect(cell, PSDM, x0 - left, y - 0.335, x1 + right, y + 0.335)


@pytest.mark.parametrize("tap_ends, diff_ends, expected, misses", [
    # both at the rule
    ((0.125, 0.125), (0.125, 0.125), {"nsd.5a": 0, "psd.5a": 0}, []),
    # 0.2 um is inside twice the rule, so a check of 0.25 would count it
    ((0.2, 0.2), (0.2, 0.2), {"nsd.5a": 0, "psd.5a": 0}, []),
    # the tap's right end flush with its nsdm
    ((0.125, 0.0), (0.125, 0.125), {"nsd.5a": 1, "psd.5a": 0}, [("nsd.5a", "2.000", "0.000")]),
    # the diffusion 5 nm short of the rule on the left, 5 nm to spare on the right
    ((0.125, 0.125), (0.12, 0.13), {"nsd.5a": 0, "psd.5a": 1}, [("psd.5a", "4.000", "0.000")]),
])
def test_enclosure_of_a_tap_and_a_diffusion(tmp_path, tap_ends, diff_ends, expected, misses):
    gds = write(tmp_path, lambda c: (n_tap(c, *tap_ends), p_diff(c, *diff_ends)))
    result = run(f"gds={gds}")
    assert result.returncode == (1 if misses else 0), result.stdout + result.stderr
    assert counts(result) == expected
    assert places(result) == misses


def test_abutting_strips_count_only_their_open_ends(tmp_path):
    # Two strips of one kind meet end to end at x = 2 with overlapping implants, as the line's
    # stages do; a flush outer end on each side is a miss, the joint is not.
    def draw(cell):
        n_tap(cell, 0.0, 0.125, x0=0.0, x1=2.0)
        n_tap(cell, 0.125, 0.0, x0=2.0, x1=4.0)
    result = run(f"gds={write(tmp_path, draw)}")
    assert counts(result) == {"nsd.5a": 2, "psd.5a": 0}
    assert sorted(x for _, x, _ in places(result)) == ["0.000", "4.000"]


def test_shapes_in_a_referenced_cell_are_checked(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("child")
    n_tap(child, 0.125, 0.0)
    top = library.new_cell("top")
    top.add(gdstk.Reference(child, (10.0, 5.0)))
    gds = tmp_path / "top.gds"
    library.write_gds(str(gds))
    result = run(f"gds={gds}")
    assert counts(result) == {"nsd.5a": 1, "psd.5a": 0}
    assert places(result) == [("nsd.5a", "12.000", "5.000")]


def test_missing_file_fails(tmp_path):
    result = run(f"gds={tmp_path / 'absent.gds'}")
    assert result.returncode != 0 and counts(result) == {}


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a GDS stream\n")
    result = run(f"gds={gds}")
    assert result.returncode != 0 and counts(result) == {}


def test_no_file_given_fails():
    result = run()
    assert result.returncode != 0 and counts(result) == {}


def test_layout_with_no_diffusion_fails(tmp_path):
    gds = write(tmp_path, lambda c: rect(c, NSDM, 0, 0, 1, 1))
    result = run(f"gds={gds}")
    assert result.returncode != 0 and counts(result) == {}


def test_planted_flush_implant_on_the_line(tmp_path):
    """The planted fault draws the line's tap strips with their implant flush with their ends."""
    copy = tmp_path / "project"
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "implant_flush.patch")],
                   cwd=copy, check=True, capture_output=True)
    gds = tmp_path / "delay_line.gds"
    subprocess.run([sys.executable, str(copy / "layout" / "delay_line.py"), "--out", str(gds)],
                   check=True, capture_output=True)
    result = run(f"gds={gds}")
    assert result.returncode == 1
    assert counts(result) == {"nsd.5a": 2, "psd.5a": 2}
    assert sorted(places(result)) == [("nsd.5a", "-44.360", "18.800"), ("nsd.5a", "312.800", "18.800"),
                                      ("psd.5a", "-42.760", "4.400"), ("psd.5a", "313.260", "4.400")]
