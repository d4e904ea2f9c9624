# Patched copies of the project for planted faults

import shutil
import subprocess
import sys
import tempfile
import time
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


class Judge:
    """A judge script running on a copy, with the time it may take from its start."""

    def __init__(self, script, build, copy, timeout):
        # Send the output to files, because a judge left waiting on a full pipe would stall
        self.stdout = tempfile.TemporaryFile("w+")
        self.stderr = tempfile.TemporaryFile("w+")
        self.deadline = time.monotonic() + timeout
        self.process = subprocess.Popen([sys.executable, "-c", LOAD_COPY + script, str(build), str(copy)],
                                        stdout=self.stdout, stderr=self.stderr, text=True)

    def count(self):
        """Wait for the script and return the count on its last line."""
        try:
            self.process.wait(timeout=max(0.0, self.deadline - time.monotonic()))
        except subprocess.TimeoutExpired:
            self.stop()
            raise
        stdout, stderr = (self.read(stream) for stream in (self.stdout, self.stderr))
        assert self.process.returncode == 0, stdout + stderr
        print(stdout)
        return int(stdout.split()[-1])

    @staticmethod
    def read(stream):
        stream.seek(0)
        return stream.read()

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def start_judges(request, faults, start):
    """Start the judge of every selected test of the module at once, each test named with its patch.

    start(tmp_path, patch) returns a running Judge. A copy that cannot be made is kept as that test's outcome.
    """
    selected = {item.name for item in request.session.items if item.module is request.module}
    started = {}
    for name, patch in faults.items():
        if name not in selected:
            continue
        try:
            started[name] = start(request.getfixturevalue("tmp_path_factory").mktemp(name), patch)
        except AssertionError as error:
            started[name] = error
    return started


def judged(started, request):
    """The count of the judge that this test started, or the failure that kept it from starting."""
    outcome = started[request.node.name]
    if isinstance(outcome, AssertionError):
        raise outcome
    return outcome.count()


def stop_judges(started):
    for outcome in started.values():
        if isinstance(outcome, Judge):
            outcome.stop()
