# Planted faults in the path runner

import pytest
from planted import ROOT, Judge, judged, patched_copy, start_judges, stop_judges

BUILD = ROOT / "build"

# Time the committed cases that make report ran with a copy of the package and count paths past the project gate
JUDGE = """
import csv
from zupathcheck import cases, paths
assert Path(paths.__file__).parent == package, paths.__file__
with open(Path(sys.argv[1]) / "report" / "paths.csv", newline="") as handle:
    ran = {row["case"] for row in csv.DictReader(handle)}
results, _ = paths.run(sys.argv[1], "tt", [case for case in cases.read_cases() if case.name in ran], second=())
print(f"{len(results)} cases timed")
# The cases written as failing miss the gate in either copy, so only the others are counted
past = [r for r in results if not r["blocked_by"] and not r["unmet"]
        and not paths.within(r["project_pct"], paths.STA_BOUND_PCT)]
for r in past:
    print(f"{r['case']} {r['project_pct']:+.2f}%")
print(len(past))
"""


NEEDED = ("cells", "models", "lib", "ref", "cache", "report/pins.csv", "report/paths.csv")

# Both runs start at once, so that each one's serial steps overlap the other's OpenSTA runs
FAULTS = {"test_unpatched_copy_passes_the_project_path_gate": None,
          "test_dropped_wire_loads_fail_the_project_path_gate": "sta_wire_loads_dropped.patch"}


@pytest.fixture(scope="module")
def judges(request):
    for needed in NEEDED:
        if not (BUILD / needed).exists():
            pytest.fail(f"build/{needed} is missing: run make report first")

    def start(tmp_path, patch):
        copy = patched_copy(tmp_path, ("zupathcheck", "decks", "sta", "signoff", "axes", "tests/cases"), patch)

        # Share the built views and the results cache, and keep the runs apart
        build = tmp_path / "build"
        build.mkdir()
        (build / "report").mkdir()
        for needed in NEEDED:
            (build / needed).symlink_to(BUILD / needed)
        return Judge(JUDGE, build, copy, 1200)

    started = start_judges(request, FAULTS, start)
    yield started
    stop_judges(started)


def test_unpatched_copy_passes_the_project_path_gate(judges, request):
    assert judged(judges, request) == 0


def test_dropped_wire_loads_fail_the_project_path_gate(judges, request):
    past = judged(judges, request)
    print(f"OpenSTA without wire loads: {past} paths past the gate")
    assert past > 0
