# Planted faults in the path runner

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
FAULTS = ROOT / "tests" / "faults"

# Time the committed cases with a copy of the package and count paths past the project gate
JUDGE = """
import importlib.util, sys
from pathlib import Path
# Load the package from the copy, ahead of the editable install
package = Path(sys.argv[2]) / "zupathcheck"
spec = importlib.util.spec_from_file_location("zupathcheck", package / "__init__.py",
                                              submodule_search_locations=[str(package)])
sys.modules["zupathcheck"] = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sys.modules["zupathcheck"])
from zupathcheck import paths
assert Path(paths.__file__).parent == package, paths.__file__
results = paths.run(sys.argv[1], "tt", paths.read_cases(), second=())
past = [r for r in results if not r["blocked_by"] and not paths.within(r["project_pct"], paths.STA_BOUND_PCT)]
for r in past:
    print(f"{r['case']} {r['project_pct']:+.2f}%")
print(len(past))
"""


def judged(tmp_path, patch=None):
    copy = tmp_path / "copy"
    for folder in ("zupathcheck", "decks", "sta", "signoff", "tests/cases"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr

    # Share the built views and the results cache, and keep the runs apart
    build = tmp_path / "build"
    build.mkdir()
    (build / "report").mkdir()
    for needed in ("cells", "models", "lib", "ref", "cache", "report/pins.csv"):
        if not (BUILD / needed).exists():
            pytest.fail(f"build/{needed} is missing: run make report first")
        (build / needed).symlink_to(BUILD / needed)
    done = subprocess.run([sys.executable, "-c", JUDGE, str(build), str(copy)], capture_output=True, text=True,
                          timeout=1200)
    assert done.returncode == 0, done.stdout + done.stderr
    print(done.stdout)
    return int(done.stdout.split()[-1])


def test_unpatched_copy_passes_the_project_path_gate(tmp_path):
    assert judged(tmp_path) == 0


def test_dropped_wire_loads_fail_the_project_path_gate(tmp_path):
    past = judged(tmp_path, "sta_wire_loads_dropped.patch")
    print(f"OpenSTA without wire loads: {past} paths past the gate")
    assert past > 0
