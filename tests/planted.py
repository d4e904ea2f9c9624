# Patched copies of the project for planted faults

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# A judge script starts with this, so that it imports the package from the copy in argv[2], ahead of the
# editable install, which a PYTHONPATH entry cannot beat
LOAD_COPY = """
import importlib.util, sys
from pathlib import Path
package = Path(sys.argv[2]) / "zupathcheck"
spec = importlib.util.spec_from_file_location("zupathcheck", package / "__init__.py",
                                              submodule_search_locations=[str(package)])
sys.modules["zupathcheck"] = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sys.modules["zupathcheck"])
"""


def patched_copy(tmp_path, folders, patch=None):
    """Copy the folders of the project, and apply the patch from tests/faults when one is given."""
    copy = tmp_path / "copy"
    for folder in folders:
        shutil.copytree(ROOT / folder, copy / folder)
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return copy


def judge(script, build, copy, timeout):
    """Run a judge script on the copy and return the count on its last line."""
    done = subprocess.run([sys.executable, "-c", LOAD_COPY + script, str(build), str(copy)], capture_output=True,
                          text=True, timeout=timeout)
    assert done.returncode == 0, done.stdout + done.stderr
    print(done.stdout)
    return int(done.stdout.split()[-1])
