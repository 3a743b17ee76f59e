import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import tie_distance  # noqa: E402
from test_layout_build import copy_project  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def write(path, boxes, tops=("lo_core",)):
    # boxes: (layer, x0, y0, x1, y1) in um, all in the first top cell
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for spec, x0, y0, x1, y1 in boxes:
        cells[0].shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def finger(x, y, height):
    return (ACTIV, x, y, x + 2.0, y + height)


def tie(x, y, width=10.0):
    return [(ACTIV, x, y, x + width, y + 1.0), (PSD, x - 0.2, y - 0.2, x + width + 0.2, y + 1.2)]


def run(capsys, path, *extra):
    code = tie_distance.main([path, *extra])
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    return code, figures, out


def test_finger_above_one_tie(tmp_path, capsys):
    # tie top at 1 um, finger from 2 to 32 um: its top end is 31 um away
    path = write(tmp_path / "one.gds", tie(0, 0) + [finger(4, 2, 30)])
    code, figures, out = run(capsys, path)
    assert code == 1
    assert figures == {"largest_um": 31.0, "beyond_limit": 1}
    assert "2.00 x 11.00 um at (5.00, 26.50)" in out


def test_ties_below_and_above(tmp_path, capsys):
    # the middle of the finger is 16 um from both ties
    path = write(tmp_path / "two.gds", tie(0, 0) + [finger(4, 2, 30)] + tie(0, 33))
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures == {"largest_um": 16.0, "beyond_limit": 0}


def test_side_tie(tmp_path, capsys):
    # a tie 1 um to the left of the finger, over its whole height
    boxes = [(ACTIV, 0, 0, 1, 40), (PSD, -0.2, -0.2, 1.2, 40.2), finger(2, 0, 40)]
    code, figures, _ = run(capsys, write(tmp_path / "side.gds", boxes))
    assert code == 0
    assert figures == {"largest_um": 3.0, "beyond_limit": 0}


@pytest.mark.parametrize("order", [(25, 35), (35, 25)])
def test_worst_of_two_fingers_in_either_order(tmp_path, capsys, order):
    first, second = order
    boxes = tie(0, 0, 40) + [finger(4, 2, first - 1), finger(20, 2, second - 1)]
    code, figures, _ = run(capsys, write(tmp_path / "order.gds", boxes))
    assert code == 1
    assert figures == {"largest_um": 35.0, "beyond_limit": 2}


def test_finger_in_nwell_is_not_measured(tmp_path, capsys):
    boxes = tie(0, 0) + [finger(4, 2, 10), finger(40, 2, 60), (NWELL, 38, 0, 46, 70)]
    code, figures, _ = run(capsys, write(tmp_path / "nwell.gds", boxes))
    assert code == 0
    assert figures == {"largest_um": 11.0, "beyond_limit": 0}


def test_p_diffusion_in_nwell_is_no_tie(tmp_path, capsys):
    # a p diffusion in an n-well beside the finger's far end does not tie the substrate
    boxes = tie(0, 0) + [finger(4, 2, 30), (ACTIV, 8, 30, 10, 32), (PSD, 7.8, 29.8, 10.2, 32.2), (NWELL, 7, 29, 11, 33)]
    code, figures, _ = run(capsys, write(tmp_path / "ptap_in_nwell.gds", boxes))
    assert code == 1
    assert figures == {"largest_um": 31.0, "beyond_limit": 1}


def test_missing_file_fails(tmp_path, capsys):
    assert tie_distance.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    assert tie_distance.main([str(path)]) == 2


def test_layout_without_n_active_fails(tmp_path, capsys):
    assert tie_distance.main([write(tmp_path / "ties.gds", tie(0, 0))]) == 2


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = write(tmp_path / "tops.gds", tie(0, 0) + [finger(4, 2, 10)], tops=("lo_core", "other"))
    assert tie_distance.main([path]) == 2
    assert tie_distance.main([path, "--top", "lo_core"]) == 0
    assert tie_distance.main([path, "--top", "nokit_cell"]) == 2


def test_planted_missing_centre_ties_are_found(tmp_path):
    # the layout script with the centre band's side ties left out, built in a copy
    copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "centre_side_ties_missing.patch")],
                   cwd=tmp_path, check=True, capture_output=True)
    build = subprocess.run(["make", "-s", "build/gds/lo_core.gds", f"VENV={ROOT / 'build' / 'venv'}"],
                           cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    check = subprocess.run([sys.executable, str(ROOT / "scripts" / "tie_distance.py"),
                            str(tmp_path / "build" / "gds" / "lo_core.gds")], capture_output=True, text=True)
    assert check.returncode == 1, check.stdout + check.stderr
    assert "beyond_limit = 4" in check.stdout
