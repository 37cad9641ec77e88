"""The wide-spacing check (layout/wide_spacing.py) on cells of known answer, on a missing or garbled input, on the
drawn int1, and on int1 with a planted plate slip."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "wide_spacing.py"
CASES = ROOT / "tests" / "cases" / "wide_spacing.txt"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

WRITER = """
import os
import pya
layout = pya.Layout()
layout.dbu = 0.001
for line in os.environ["BOXES"].splitlines():
    name, number, datatype, x1, y1, x2, y2 = line.split()
    cell = layout.cell(name) or layout.create_cell(name)
    cell.shapes(layout.layer(int(number), int(datatype))).insert(pya.DBox(float(x1), float(y1), float(x2), float(y2)))
layout.write(os.environ["GDS"])
"""


def read_cases():
    boxes, expected = [], {}
    for line in CASES.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "box" and len(words) == 8:
            boxes.append(" ".join(words[1:]))
        elif words[0] == "expect" and len(words) in (3, 5):
            expected[words[1]] = [] if words[2] == "none" else [words[2:]]
        else:
            raise ValueError(f"unparsed case line: {line}")
    assert {line.split()[0] for line in boxes} == set(expected)
    return boxes, expected


BOXES, EXPECTED = read_cases()


def check(gds, klayout_path=KIT_KLAYOUT):
    env = dict(os.environ, GDS=str(gds), KLAYOUT_PATH=str(klayout_path))
    run = subprocess.run(["klayout", "-zz", "-r", str(CHECK)], env=env, capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout.splitlines()


def write_cases(path, boxes):
    """All the cases in one GDS, a top cell each, since a KLayout start takes 3 to 4 s."""
    script = path.parent / "writer.py"
    script.write_text(WRITER)
    env = dict(os.environ, GDS=str(path), BOXES="\n".join(boxes))
    subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, check=True, timeout=60)
    return path


@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    return check(write_cases(tmp_path_factory.mktemp("wide_spacing") / "cases.gds", BOXES))


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_known_cells(case_run, name):
    code, lines = case_run
    found = [line[len(name) + 1:] for line in lines if line.startswith(name + " ")]
    assert len(found) == len(EXPECTED[name])
    for line, expected in zip(found, EXPECTED[name]):
        assert line.startswith(expected[0] + ": ")
        if len(expected) == 3:
            assert line.endswith(f"at ({expected[1]}, {expected[2]})")


def test_the_case_run_counts_its_markers_and_fails(case_run):
    code, lines = case_run
    total = sum(len(markers) for markers in EXPECTED.values())
    assert code == 1 and lines[-1] == f"wide spacing: {total} markers" and len(lines) == total + 1


def test_the_space_is_printed(case_run):
    code, lines = case_run
    assert "m5_plates_022 M5.e: 0.220 um, under 0.24 um beside a line wider than 0.39 um, at (7.11, 3.50)" in lines


def test_a_clean_cell_passes(tmp_path):
    clean = [line for line in BOXES if line.startswith("m5_plates_024 ")]
    assert check(write_cases(tmp_path / "clean.gds", clean)) == (0, ["wide spacing: 0 markers"])


def test_a_missing_gds_cannot_be_checked(tmp_path):
    code, lines = check(tmp_path / "none.gds")
    assert code == 2 and lines[-1].startswith("wide spacing: cannot check: no GDS file")


def test_a_garbled_gds_cannot_be_checked(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a GDS stream\n")
    code, lines = check(gds)
    assert code == 2 and lines[-1].startswith("wide spacing: cannot check:")


def test_without_the_kits_rule_file_nothing_is_checked(tmp_path):
    clean = [line for line in BOXES if line.startswith("m5_plates_024 ")]
    code, lines = check(write_cases(tmp_path / "clean.gds", clean), klayout_path=tmp_path)
    assert code == 2 and "rule_decks/sg13g2_tech_default.json" in lines[-1]


def draw_int1(tmp_path, patch=None):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path, check=True)
    gds = tmp_path / "int1.gds"
    env = dict(os.environ, INT1_GDS=str(gds), KLAYOUT_PATH=str(KIT_KLAYOUT))
    subprocess.run(["klayout", "-zz", "-r", "layout/int1.py"], cwd=tmp_path, env=env, check=True,
                   capture_output=True, timeout=600)
    return gds


def test_the_drawn_int1_keeps_its_spaces(tmp_path):
    assert check(draw_int1(tmp_path)) == (0, ["wide spacing: 0 markers"])


def test_a_plate_slip_in_int1_is_marked(tmp_path):
    code, lines = check(draw_int1(tmp_path, "xccp0_plate_on_mirror_line.patch"))
    assert code == 1
    assert lines == ["int1 M5.e: 0.220 um, under 0.24 um beside a line wider than 0.39 um, at (49.00, 9.30)",
                     "wide spacing: 1 markers"]
