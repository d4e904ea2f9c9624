# Cost of a cell's arcs per point

import resource
import shutil
import tempfile
from pathlib import Path

from . import characterise as flow
from . import kit

COLUMNS = ("cell", "arcs", "points", "cpu_s", "per_point_s", "per_arc_point_s", "per_point_vs_reference",
           "per_arc_point_vs_reference")


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def measure(build, corner, cells):
    """ngspice CPU seconds of each cell's arcs over its kit index, per point and per arc and point.

    The runs go to a scratch folder with an empty cache, so no point comes from an earlier run.
    Each flavour's INVx1 is the reference of its cells and must be among them.
    """
    rows = []
    for flavour, names in flow.by_flavour(cells).items():
        reference = flow.REFERENCE_CELL.format(flavour=flavour)
        if reference not in names:
            raise flow.CharacteriseError(f"the cost of {flavour} cells is given against {reference}: name it too")
        scratch = Path(tempfile.mkdtemp(prefix="cost_", dir=build))
        try:
            ctx = flow.context(scratch, corner, flavour, names)
            logics = flow.truth_tables(ctx, names)
            found = []
            for cell in names:
                slews, loads = kit.cell_grid(ctx.flow_home, flavour, corner, cell)
                points = [(slew, load) for slew in slews for load in loads]
                arcs = logics[cell].arcs
                start = child_seconds()
                flow.measure_arcs(ctx, [(arc, points) for arc in arcs], "cost")
                seconds = child_seconds() - start
                print(f"{cell}: {len(arcs)} arcs at {len(points)} points in {seconds:.1f} ngspice CPU seconds",
                      flush=True)
                found.append({"cell": cell, "arcs": len(arcs), "points": len(points), "cpu_s": seconds,
                              "per_point_s": seconds / len(points),
                              "per_arc_point_s": seconds / len(points) / len(arcs)})
        finally:
            shutil.rmtree(scratch, ignore_errors=True)
        base = next(row for row in found if row["cell"] == reference)
        if not base["per_point_s"] > 0:
            raise flow.CharacteriseError(f"{reference} took no ngspice time, so no cost can be given against it")
        for row in found:
            row["per_point_vs_reference"] = row["per_point_s"] / base["per_point_s"]
            row["per_arc_point_vs_reference"] = row["per_arc_point_s"] / base["per_arc_point_s"]
        rows += found
    return rows
