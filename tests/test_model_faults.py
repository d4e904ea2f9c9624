# Planted faults in the model fits

import pytest
from planted import ROOT, Judge, judged, patched_copy, start_judges, stop_judges

BUILD = ROOT / "build"

# Refit the built tables in a copy of the package and judge it on the recorded playback runs
JUDGE = """
import csv, json
from zupathcheck import fit, playback
assert Path(fit.__file__).parent == package, fit.__file__
build = Path(sys.argv[1])
records = [json.loads(p.read_text()) for p in sorted((build / "cells" / "tt").glob("*_R.json"))]
reference = json.loads((build / "ref" / "tt" / "R.json").read_text())["reference_slew_ps"]
models = {m.arc_key + (m.edge,): m for m in fit.fit_records(records, reference, "R")}
misses = 0
with open(build / "report" / "playback" / "tt_R.csv", newline="") as handle:
    for row in csv.DictReader(handle):
        m = models[(row["cell"], row["pin"], row["output"], row["when"], row["edge"])]
        slew, load = float(row["slew_ps"]), float(row["load_ff"])
        predicted = float(m.delay(slew, load) if row["quantity"] == "delay" else m.slew(slew, load))
        misses += not playback.within(predicted, float(row["ngspice_ps"]), *fit.class_bound(m.klass))
print(misses)
"""


# Each refit runs on one core, so both start at once and each test waits for its own
FAULTS = {"test_unpatched_copy_passes_the_playback_gate": None,
          "test_swapped_delay_edges_fail_the_playback_gate": "fit_delay_edges_swapped.patch"}


@pytest.fixture(scope="module")
def judges(request):
    for needed in ("cells/tt", "ref/tt/R.json", "report/playback/tt_R.csv"):
        if not (BUILD / needed).exists():
            pytest.fail(f"build/{needed} is missing: run make models first")

    def start(tmp_path, patch):
        return Judge(JUDGE, BUILD, patched_copy(tmp_path, ("zupathcheck",), patch), 600)

    started = start_judges(request, FAULTS, start)
    yield started
    stop_judges(started)


def test_unpatched_copy_passes_the_playback_gate(judges, request):
    misses = judged(judges, request)
    print(f"unpatched fits: {misses} playback values past their bound")
    assert misses == 0


def test_swapped_delay_edges_fail_the_playback_gate(judges, request):
    misses = judged(judges, request)
    print(f"fits with swapped delay edges: {misses} playback values past their bound")
    assert misses > 0
