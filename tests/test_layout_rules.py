import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

# This file draws every layout it checks, with klayout.db into pytest's tmp_path, so the project
# keeps no GDS for these tests.

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

RULES = ["LU.b"] + [f"M{n}.{s}" for n in range(1, 6) for s in "ef"] + ["TM2.bR"]


# DRAWING
class Drawing:
    def __init__(self, top="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        self.contact(left, bottom, right, top)

    def contact(self, left, bottom, right, top):
        x = (left + right) / 2
        y = (bottom + top) / 2
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def write(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def run(path, *options):
    completed = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                               capture_output=True, text=True, timeout=120)
    counts = {}
    for line in completed.stdout.splitlines():
        match = re.match(r"rule (\S+): (\d+) violations?", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    return completed, counts


def check(drawing, folder, *options):
    completed, counts = run(drawing.write(folder), *options)
    assert completed.returncode in (0, 1), completed.stderr
    assert sorted(counts) == sorted(RULES), completed.stdout
    assert (completed.returncode == 1) == any(counts.values()), completed.stdout
    return completed, counts


def failing(counts):
    return {rule: count for rule, count in counts.items() if count}


# CLEAN CASE
def test_clean_layout_passes_both_rules(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 10)
    drawing.box(ACTIV, 12, 2, 14, 8)  # N+ 10 um from the tie
    drawing.box(METAL[1], 0, 20, 0.5, 25)
    drawing.box(METAL[1], 0.73, 20, 0.89, 25)
    drawing.box(METAL[3], 0, 30, 12, 50)
    drawing.box(METAL[3], 12.62, 30, 13, 50)
    drawing.box(TOPMETAL2, 0, 100, 6, 160)
    drawing.box(TOPMETAL2, 11, 100, 13, 160)
    completed, counts = check(drawing, tmp_path)
    assert completed.returncode == 0
    assert failing(counts) == {}
    for rule in ("LU.b", "M1.e", "M3.e", "M3.f", "TM2.bR"):
        line = next(line for line in completed.stdout.splitlines() if line.startswith(f"rule {rule}:"))
        assert "nothing to check" not in line


# LU.b
@pytest.mark.parametrize("far, violations", [(19.5, 0), (20.5, 1)])
def test_latchup_distance_along_an_axis(tmp_path, far, violations):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 10)
    drawing.box(ACTIV, far, 2, 2 + far, 8)  # far end `far` um from the tie
    completed, counts = check(drawing, tmp_path)
    assert failing(counts) == ({"LU.b": violations} if violations else {})
    if violations:
        assert f"(22.000, 2.000)-({2 + far:.3f}, 8.000) um" in completed.stdout


def test_latchup_area_25_microns_from_the_tie(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 10)
    drawing.tie(-40, 0, -38, 10)
    drawing.box(ACTIV, 27, 2, 29, 8)
    completed, counts = check(drawing, tmp_path)
    assert failing(counts) == {"LU.b": 1}
    assert "(27.000, 2.000)-(29.000, 8.000) um" in completed.stdout


@pytest.mark.parametrize("offset, violations", [(14.0, 0), (14.5, 1)])
def test_latchup_distance_is_euclidean(tmp_path, offset, violations):
    # The far corner is 14 um off on both axes (19.8 um) or 14.5 um (20.5 um).
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    drawing.box(ACTIV, offset, offset, 2 + offset, 2 + offset)
    _, counts = check(drawing, tmp_path)
    assert failing(counts) == ({"LU.b": violations} if violations else {})


def test_latchup_flags_the_far_end_of_a_long_area(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 10)
    drawing.box(ACTIV, 7, 2, 32, 8)  # 5 um from the tie at its near end, 30 um at its far end
    completed, counts = check(drawing, tmp_path)
    assert failing(counts) == {"LU.b": 1}
    assert "(22.000, 2.000)-(32.000, 8.000) um" in completed.stdout


def test_latchup_needs_a_contact_on_the_tie(tmp_path):
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 2, 10)
    drawing.box(PSD, -0.2, -0.2, 2.2, 10.2)
    drawing.tie(100, 0, 102, 10)
    drawing.box(ACTIV, 12, 2, 14, 8)
    _, counts = check(drawing, tmp_path)
    assert failing(counts) == {"LU.b": 1}


def test_latchup_tie_in_nwell_does_not_count(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 10)
    drawing.box(NWELL, -1, -1, 3, 11)
    drawing.tie(100, 0, 102, 10)
    drawing.box(ACTIV, 12, 2, 14, 8)
    _, counts = check(drawing, tmp_path)
    assert failing(counts) == {"LU.b": 1}


def test_latchup_ignores_n_activ_in_nwell(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 10)
    drawing.box(ACTIV, 40, 2, 42, 8)
    drawing.box(NWELL, 39, 1, 43, 9)
    _, counts = check(drawing, tmp_path)
    assert failing(counts) == {}


def test_latchup_states_when_there_is_no_n_activ(tmp_path):
    drawing = Drawing()
    drawing.box(METAL[1], 0, 0, 0.2, 5)
    completed, counts = check(drawing, tmp_path)
    assert completed.returncode == 0
    assert "rule LU.b: 0 violations (no N+ Activ outside NWell, nothing to check)" in completed.stdout


def test_latchup_fails_without_psd(tmp_path):
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 2, 10)
    drawing.contact(0, 0, 2, 10)
    completed, counts = run(drawing.write(tmp_path))
    assert completed.returncode == 2
    assert "pSD (14/0)" in completed.stderr
    assert counts["LU.b"] == 1


# WIDE-LINE SPACE
def wide_and_narrow(metal, width, space, run=5.0, narrow=0.2):
    drawing = Drawing()
    drawing.box(metal, 0, 0, width, 5)
    drawing.box(metal, width + space, 0, width + space + narrow, run)
    return drawing


@pytest.mark.parametrize("space, violations", [(0.20, 1), (0.219, 1), (0.22, 0), (0.23, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, violations):
    completed, counts = check(wide_and_narrow(METAL[1], 0.5, space), tmp_path)
    assert failing(counts) == ({"M1.e": 1} if violations else {})
    if violations:
        assert f"Metal1 space {space:.3f} um < 0.22 um over a run of 5.000 um" in completed.stdout


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.31, 1)])
def test_metal1_wide_means_wider_than(tmp_path, width, violations):
    _, counts = check(wide_and_narrow(METAL[1], width, 0.20), tmp_path)
    assert failing(counts) == ({"M1.e": 1} if violations else {})


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.2, 1)])
def test_metal1_run_above_one_micron(tmp_path, run, violations):
    _, counts = check(wide_and_narrow(METAL[1], 0.5, 0.20, run=run), tmp_path)
    assert failing(counts) == ({"M1.e": 1} if violations else {})


def test_narrow_lines_at_the_normal_space_pass(tmp_path):
    drawing = Drawing()
    drawing.box(METAL[1], 0, 0, 0.2, 5)
    drawing.box(METAL[1], 0.39, 0, 0.59, 5)  # 0.19 um, above M1.b
    drawing.box(METAL[3], 0, 10, 0.39, 15)
    drawing.box(METAL[3], 0.61, 10, 1.0, 15)  # 0.22 um, above Mn.b, both lines 0.39 um wide
    completed, counts = check(drawing, tmp_path)
    assert completed.returncode == 0
    assert failing(counts) == {}


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("space, violations", [(0.22, 1), (0.25, 0)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, number, space, violations):
    completed, counts = check(wide_and_narrow(METAL[number], 0.5, space), tmp_path)
    assert failing(counts) == ({f"M{number}.e": 1} if violations else {})


@pytest.mark.parametrize("number, rule", [(1, "M1.f"), (3, "M3.f")])
@pytest.mark.parametrize("space, run, violations", [(0.5, 20, 1), (0.62, 20, 0), (0.5, 9.5, 0)])
def test_space_beside_a_ten_micron_line(tmp_path, number, rule, space, run, violations):
    drawing = Drawing()
    drawing.box(METAL[number], 0, 0, 12, 20)
    drawing.box(METAL[number], 12 + space, 0, 12.5 + space, run)
    completed, counts = check(drawing, tmp_path)
    assert failing(counts) == ({rule: 1} if violations else {})


def test_ten_micron_width_is_not_wider_than_ten(tmp_path):
    drawing = Drawing()
    drawing.box(METAL[3], 0, 0, 10, 20)
    drawing.box(METAL[3], 10.5, 0, 11, 20)
    _, counts = check(drawing, tmp_path)
    assert failing(counts) == {}


def test_two_wide_lines_make_one_violation(tmp_path):
    drawing = Drawing()
    drawing.box(METAL[3], 0, 0, 12, 20)
    drawing.box(METAL[3], 12.5, 0, 24.5, 20)
    drawing.box(METAL[2], 0, 0, 0.5, 5)
    drawing.box(METAL[2], 0.72, 0, 1.22, 5)
    completed, counts = check(drawing, tmp_path)
    assert failing(counts) == {"M2.e": 1, "M3.f": 1}


def test_notches_beside_a_wide_part_count(tmp_path):
    drawing = Drawing()
    drawing.box(METAL[1], 0, 0, 0.5, 5)
    drawing.box(METAL[1], 0.5, 2.0, 0.7, 2.2)  # bridge to the narrow line
    drawing.box(METAL[1], 0.7, 0, 0.86, 5)
    completed, counts = check(drawing, tmp_path)
    assert failing(counts) == {"M1.e": 2}
    assert "over a run of 2.000 um" in completed.stdout
    assert "over a run of 2.800 um" in completed.stdout


def test_metal_between_lines_shields_the_run(tmp_path):
    drawing = Drawing()
    drawing.box(METAL[3], 0, 0, 12, 20)
    drawing.box(METAL[3], 12.2, 0, 12.3, 8)
    drawing.box(METAL[3], 12.5, 0, 12.8, 20)
    completed, counts = check(drawing, tmp_path)
    assert failing(counts) == {"M3.e": 1, "M3.f": 1}
    assert "Metal3 space 0.500 um < 0.6 um over a run of 12.000 um" in completed.stdout


def test_notch_through_a_neck_is_not_a_space(tmp_path):
    drawing = Drawing()
    drawing.box(METAL[1], 0, 0, 2, 2)
    drawing.box(METAL[1], 2, 0, 2.2, 2)  # full-height join, so no gap at all
    drawing.box(METAL[1], 2.2, 0, 4.2, 2)
    drawing.box(METAL[3], 0, 10, 2, 12)
    drawing.box(METAL[3], 2, 10.9, 2.2, 11.1)  # narrow neck, two 0.9 um notches
    drawing.box(METAL[3], 2.2, 10, 4.2, 12)
    completed, counts = check(drawing, tmp_path)
    assert failing(counts) == {}


@pytest.mark.parametrize("space, run, violations", [(4.0, 60, 1), (5.0, 60, 0), (4.0, 40, 0)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, space, run, violations):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 6 + space, 0, 8 + space, run)
    completed, counts = check(drawing, tmp_path)
    assert failing(counts) == ({"TM2.bR": 1} if violations else {})


def test_topmetal2_under_ind_is_not_a_wide_line(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 10, 0, 12, 60)
    drawing.box(IND, -1, -1, 13, 61)
    _, counts = check(drawing, tmp_path)
    assert failing(counts) == {}


# CELLS AND FILES
def test_missing_file_fails(tmp_path):
    completed, counts = run(tmp_path / "absent.gds")
    assert completed.returncode != 0
    assert "absent.gds is missing" in completed.stderr
    assert counts == {}


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    completed, _ = run(path)
    assert completed.returncode != 0
    assert "can't be read" in completed.stderr


def test_missing_cell_fails(tmp_path):
    completed, _ = run(wide_and_narrow(METAL[1], 0.5, 0.3).write(tmp_path), "--cell", "OTHER")
    assert completed.returncode != 0
    assert "no cell OTHER" in completed.stderr


def test_layout_without_the_kit_layers_fails(tmp_path):
    drawing = Drawing()
    drawing.box((200, 0), 0, 0, 10, 10)
    completed, counts = run(drawing.write(tmp_path))
    assert completed.returncode != 0
    assert "not an SG13G2 layout" in completed.stderr
    assert counts == {}


def test_named_cell_takes_its_children(tmp_path):
    drawing = Drawing()
    block = drawing.layout.create_cell("BLOCK")
    drawing.box(METAL[1], 0, 0, 0.5, 5, cell=block)
    drawing.box(METAL[1], 0.7, 0, 0.86, 5, cell=block)
    inner = drawing.layout.create_cell("INNER")
    drawing.top.insert(db.CellInstArray(block.cell_index(), db.Trans(db.Point(100000, 0))))
    drawing.box(METAL[1], 0, 0, 0.2, 5, cell=inner)
    other = drawing.layout.create_cell("OTHER")
    other.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    path = drawing.write(tmp_path)

    completed, _ = run(path)
    assert completed.returncode == 2
    assert "2 top cells" in completed.stderr

    completed, counts = run(path, "--cell", "TOP")
    assert completed.returncode == 1
    assert failing(counts) == {"M1.e": 1}
    assert "(100.500, 0.000)-(100.700, 5.000) um" in completed.stdout

    completed, counts = run(path, "--cell", "OTHER")
    assert completed.returncode == 0
    assert failing(counts) == {}
