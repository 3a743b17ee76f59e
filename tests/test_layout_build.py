import os
import shutil
import subprocess

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PAIRS = 6


def copy_project(destination):
    for name in ("Makefile", "requirements.txt"):
        shutil.copy2(os.path.join(ROOT, name), destination)
    shutil.copytree(os.path.join(ROOT, "scripts"), os.path.join(destination, "scripts"))
    os.makedirs(os.path.join(destination, "doc"))


def start_layout(folder, environment):
    return subprocess.Popen(["make", "-s", "layout", f"VENV={os.path.join(ROOT, 'build', 'venv')}"],
                            cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)


def test_layout_builds_side_by_side_share_one_tmpdir(tmp_path):
    # every build sees the same TMPDIR, as signoff's fault builds do under .ci/run
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    environment = dict(os.environ, TMPDIR=str(shared))
    built = []
    for pair in range(PAIRS):
        folders = []
        for side in ("first", "second"):
            folder = tmp_path / f"{side}{pair}"
            folder.mkdir()
            copy_project(folder)
            folders.append(folder)
        builds = [start_layout(folder, environment) for folder in folders]
        for folder, build in zip(folders, builds):
            output, _ = build.communicate(timeout=600)
            assert build.returncode == 0, f"make layout in {folder.name} failed:\n{output}"
            gds = folder / "build" / "gds" / "lo_core.gds"
            assert gds.stat().st_size > 0
            built.append(gds)
    assert len(built) == 2 * PAIRS
    first = db.Layout()
    first.read(str(built[0]))
    for gds in built[1:]:
        other = db.Layout()
        other.read(str(gds))
        assert db.LayoutDiff().compare(first, other), f"{gds.parent.parent.parent.name} drew another layout"
