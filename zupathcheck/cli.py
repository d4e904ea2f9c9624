# Command line

import argparse
import csv
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import characterise as flow
from . import fanout, fit, kit, liberty, models, paths, playback, report
from .cache import CacheError, ngspice_version
from .cases import CASE_FOLDER, PathError, read_cases
from .decks import DeckError
from .grid import GridError
from .logic import LogicError
from .measure import TALLY

TOOLS = ("ngspice", "sta", "yosys")
DEFAULT_CELLS = tuple(flow.whole_library())


class SetupError(Exception):
    pass


def require_tools(names=TOOLS):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise SetupError(f"required tool not found on PATH: {', '.join(missing)}")
    kit.kit_roots()


def merge(build, corner, flavour, cells):
    """Merge the header facts and the written cells of one flavour and corner into one library."""
    build = Path(build)
    _, flow_home = kit.kit_roots()
    facts = kit.header_facts(flow_home, flavour, corner)
    folder = build / "cells" / corner
    present = [cell for cell in cells if (folder / f"{cell}.lib").is_file()]
    absent = [cell for cell in cells if cell not in present]
    if not present:
        raise SetupError(f"no written cell of flavour {flavour} at {corner} among {', '.join(cells)}")
    records = [json.loads((folder / f"{cell}.json").read_text()) for cell in present]
    texts = [(folder / f"{cell}.lib").read_text() for cell in present]
    text = liberty.library_text(models.library_name(flavour, corner), facts.header_text, records, texts)
    problems = liberty.check_library(text, records)
    if problems:
        raise SetupError("merged library read-back: " + "; ".join(problems))
    path = models.library_path(build, flavour, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    # Gather the reports of every written cell of the corner
    written = sorted(path.stem for path in folder.glob("*.lib"))
    for folder_name, columns in (("pins", flow.PIN_COLUMNS), ("fanout", fanout.COLUMNS)):
        rows = []
        for cell in written:
            with open(build / "report" / folder_name / f"{cell}.csv", newline="") as handle:
                rows += list(csv.DictReader(handle))
        flow.write_rows(rows, build / "report" / f"{folder_name}.csv", columns)
    return path, absent


def command_stdload(args):
    for flavour in args.flavour:
        ctx = flow.context(args.build, args.corner, flavour, [])
        ref = flow.reference(ctx)
        print(f"standard load {flavour} {args.corner}: {ref['standard_load_ff']:.4f} fF, "
              f"reference slew {ref['reference_slew_ps']:.3f} ps after {len(ref['runs'])} runs")


def command_cells(args):
    left_out = {}
    for flavour, cells in flow.by_flavour(args.cells).items():
        # Repeat the reference runs, which come from the cache unless a deck or model changed
        ref = flow.reference(flow.context(args.build, args.corner, flavour, []))
        print(f"standard load {flavour}: {ref['standard_load_ff']:.4f} fF, "
              f"reference slew {ref['reference_slew_ps']:.3f} ps")
        started = time.time()
        left_out.update(flow.characterise(args.build, args.corner, cells, getattr(args, "kit_grid", False)))
        print(f"characterised {len(cells)} cells of {flavour} at {args.corner} "
              f"in {(time.time() - started) / 60:.1f} min")
    for cell, reason in left_out.items():
        print(f"left out {cell}: {reason}")
    return left_out


def command_merge(args):
    for flavour, cells in flow.by_flavour(args.cells).items():
        path, absent = merge(args.build, args.corner, flavour, cells)
        print(f"wrote {path}")
        for cell in absent:
            print(f"not in {path.name}: {cell} (left out, see signoff/pending)")


def sample_text(build, corner, cell, day):
    """One cell of the merged library as a library of its own, for doc/samples."""
    flavour = flow.flavour_of(cell)
    _, flow_home = kit.kit_roots()
    facts = kit.header_facts(flow_home, flavour, corner)
    folder = Path(build) / "cells" / corner
    if not (folder / f"{cell}.lib").is_file():
        raise SetupError(f"{cell} is not written at {corner}, so it has no sample: run make first")
    record = json.loads((folder / f"{cell}.json").read_text())
    text = liberty.library_text(models.library_name(flavour, corner), facts.header_text, [record],
                                [(folder / f"{cell}.lib").read_text()])
    problems = liberty.check_library(text, [record])
    if problems:
        raise SetupError(f"sample of {cell}: " + "; ".join(problems))
    note = (f"/* Generated on {day} by `make samples` (python -m zupathcheck samples) from the header and the\n"
            f"   {cell} group of {models.library_name(flavour, corner)}.lib. Run it again to change. */\n")
    return note + text


def command_samples(args):
    day = time.strftime("%Y-%m-%d")
    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        path = args.out / f"{cell}.lib"
        path.write_text(sample_text(args.build, args.corner, cell, day))
        print(f"wrote {path}")


def command_timestep(args):
    from . import timestep
    rows = timestep.compare(args.build, args.corner, args.cells)
    path = Path(args.build) / "report" / f"timestep_{args.corner}.csv"
    flow.write_rows(rows, path, list(rows[0]))
    print(f"{'step':>5} {'worst delay or slew':48} {'worst charge':40}")
    for step in sorted({row["step_ps"] for row in rows}):
        found = []
        for unit in ("ps", "fF"):
            if not any(row["step_ps"] == step and row["unit"] == unit for row in rows):
                found.append(f"no {unit} value")
                continue
            row = timestep.worst(rows, step, unit)
            where = f"{row['cell'].split('_')[0]} {row['arc']} {row['table']}"
            if row["slew"] is not None:
                where += f" at {row['slew']:.4g} ps, {row['load']:.4g} fF"
            found.append(f"{row['error']:+.3f} {unit} ({row['pct']:+.2f}%) {where}")
        print(f"{step:5.2g} {found[0]:48} {found[1]}")
    print(f"wrote {path}; largest step within {timestep.STEP_PCT}% or {timestep.STEP_FLOOR_PS} ps "
          f"({timestep.STEP_PCT}% for charges): {timestep.largest_step(rows)} ps")


def command_cost(args):
    from . import cost
    rows = cost.measure(args.build, args.corner, args.cells)
    path = Path(args.build) / "report" / f"cost_{args.corner}.csv"
    flow.write_rows(rows, path, cost.COLUMNS)
    print(f"{'cell':22} {'arcs':>4} {'s a point':>10} {'s an arc point':>15} {'point vs INVx1':>15} "
          f"{'arc point vs INVx1':>19}")
    for row in rows:
        print(f"{row['cell']:22} {row['arcs']:4d} {row['per_point_s']:10.3f} {row['per_arc_point_s']:15.3f} "
              f"{row['per_point_vs_reference']:15.1f} {row['per_arc_point_vs_reference']:19.1f}")
    print(f"wrote {path}")


def command_models(args):
    started = time.time()
    rows = []
    for flavour, cells in flow.by_flavour(args.cells).items():
        found, left_out = models.run(args.build, args.corner, cells)
        rows += found
        print(f"wrote {models.models_path(args.build, args.corner, flavour)} and "
              f"{models.linear_path(args.build, args.corner, flavour)}")
        for row in left_out.values():
            print(f"left out of the models: {playback.describe(row)}")
    print(f"fitted and played back {len({(r['cell'], r['pin'], r['output'], r['when']) for r in rows})} arcs at "
          f"{len(rows) // 4} points in {(time.time() - started) / 60:.1f} min")
    for klass, row in playback.worst_by_class(rows).items():
        print(f"worst playback error, {klass} arcs: {playback.describe(row)}")


def command_windows(args):
    print(f"{'term':6} {'fitted slews':>13} {'quantity':8} {'worst':>6}  where")
    for flavour, cells in flow.by_flavour(args.cells).items():
        records = models.written_records(args.build, args.corner, cells)
        reference = flow.load_reference(args.build, args.corner, flavour)["reference_slew_ps"]
        for plain in (True, False):
            for largest in fit.WINDOWS:
                found = fit.window_errors(records, reference, largest, plain)
                for quantity, (ratio, label, slew, load) in sorted(found.items()):
                    window = "all" if largest is None else f"up to {largest:g} ps"
                    print(f"{'plain' if plain else 'bent':6} {window:>13} {quantity:8} {ratio:6.2f}  "
                          f"{label} at {slew:.4g} ps and {load:.4g} fF")


def playback_rows(build, corner, flavours):
    """The playback rows of the written models of the flavours."""
    rows, left_out = [], []
    for flavour in flavours:
        for path, found in ((models.playback_path(build, corner, flavour), rows),
                            (models.left_out_path(build, corner, flavour), left_out)):
            if not path.is_file():
                raise SetupError(f"{path} is missing: run make models")
            with open(path, newline="") as handle:
                found += list(csv.DictReader(handle))
    return paths.modelled_rows(rows, left_out)


def command_report(args):
    require_tools()
    started = time.time()
    cases = read_cases(args.cases)
    outside = paths.outside_build(cases, args.cells)
    print(f"running {len(cases) - len(outside)} of the {len(cases)} path cases in {args.cases}, those whose cells "
          f"are all built")
    for name, missing in outside.items():
        print(f"not run, because this build does not characterise {', '.join(missing)}: {name}")
    results, refusals = paths.run(args.build, args.corner, cases, built=args.cells)
    reasons = {case.name: case.refused for case in cases}
    for name, breaks in sorted(refusals.items()):
        print(f"refused, as marked ({reasons[name]}): {name}: " + "; ".join(breaks))
    flavours = sorted({flavour for result in results for flavour in result["flavours"].split()})
    rows = playback_rows(args.build, args.corner, flavours)
    bounds = paths.path_bounds(results, rows, outside=outside)

    # Keep models past their class's margin out of the effort model, and measure the bounds again
    kept_out = paths.past_margin(bounds, rows)
    for key, (error, klass, margin) in sorted(kept_out.items()):
        print(f"kept out of the effort model: {' '.join(key[:3])} ({key[3] or '-'}), {error:.2f}% played back "
              f"against the {margin:.2f}% left of the {klass} bound")
    if kept_out:
        paths.keep_out(results, kept_out, paths.pending_keys())
        rows = paths.modelled_rows(rows, [dict(zip(("cell", "pin", "output", "when"), key)) for key in kept_out])
        bounds = paths.path_bounds(results, rows, outside=outside)
    report.write_kept_out(kept_out, args.build)
    paths.apply_bounds(results, bounds)
    sta = subprocess.run(["sta", "-version"], capture_output=True, text=True).stdout.strip()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=paths.ROOT).stdout.strip()
    run_line = (f"Generated on {time.strftime('%Y-%m-%d')} by `python -m zupathcheck report` (make report) at "
                f"{args.corner.upper()} from {len(results)} of the {len(cases)} cases in tests/cases "
                f"({len(refusals)} refused for a design rule)"
                + (f" at commit {commit}" if commit else "") + f", with {ngspice_version()} and OpenSTA {sta}.")
    path = report.write(results, bounds, args.build, paths.PENDING, run_line, outside,
                        (refusals, {name: reasons[name] for name in refusals}))

    # Print each path and the worst of each figure
    for result in results:
        figures = " ".join(f"{name} {result[f'{name}_pct']:+6.2f}%" if result[f"{name}_pct"] is not None
                           else f"{name} blocked" for name in report.FIGURES)
        print(f"{result['case']:20} ngspice {result['ngspice_ps']:8.2f} ps  {figures}"
              + (f"  blocked by {result['blocked_by']}" if result["blocked_by"] else ""))
    for klass, bound in bounds.items():
        print(f"path bound of {klass} arcs: {bound['committed_pct']:g}%, measured {bound['bound_pct']:.2f}% "
              f"({bound['playback_pct']:.2f}% played back at "
              f"{bound['playback_at']}, {bound['calibration_pct']:+.2f}% on {bound['case']})"
              + (f", blocked calibration cases: {', '.join(bound['blocked_cases'])}" if bound["blocked_cases"] else "")
              + (f", calibration cases outside this build: {', '.join(bound['unbuilt_cases'])}"
                 if bound["unbuilt_cases"] else ""))
    unblocked = [result for result in results if not result["blocked_by"]]
    linked = [result for result in results if not paths.liberty_rows(result["blocked_by"])]
    for klass in bounds:
        for name in report.FIGURES:
            members = [result for result in (linked if name == "project" else unblocked)
                       if klass in result["classes"].split()]
            worst = paths.worst(members, f"{name}_pct")
            print(f"worst path with {klass} stages, {report.TITLES[name]}: {worst[f'{name}_pct']:+.2f}% "
                  f"({worst['case']})")
    print(f"wrote {path} in {(time.time() - started) / 60:.1f} min")
    for result in results:
        if result["unmet"]:
            figures = ", ".join(paths.miss_text(*miss) for miss in paths.gate_misses(result))
            print(f"unmet, as marked ({result['unmet']}): {result['case']}: {figures or 'meets every gate'}")
    problems = [f"{case} {paths.miss_text(*miss)}" for case, *miss in paths.misses(results)] \
        + paths.unmet_problems(results)
    if problems:
        raise PathError("paths past their gate: " + "; ".join(problems))


def command_build(args):
    require_tools()
    command_cells(args)
    command_merge(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zupathcheck")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    commands = parser.add_subparsers(dest="command", required=True)
    stdload = commands.add_parser("stdload", help="reference slew and standard load")
    stdload.add_argument("--flavour", nargs="+", default=["R"], choices=sorted(kit.FLAVOURS))
    stdload.set_defaults(run=command_stdload)
    for name, run, text in (("cells", command_cells, "characterise cells and write their views"),
                            ("merge", command_merge, "merge written cells into one library a flavour"),
                            ("build", command_build, "characterise and merge"),
                            ("models", command_models, "fit the models and play them back in ngspice"),
                            ("windows", command_windows, "compare fitting windows on the written tables"),
                            ("timestep", command_timestep, "compare largest timesteps against 0.2 ps"),
                            ("cost", command_cost, "ngspice seconds per point over each cell's kit index")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("cells", nargs="*", default=list(DEFAULT_CELLS))
        sub.set_defaults(run=run)
        if name == "cells":
            sub.add_argument("--kit-grid", action="store_true",
                             help="the kit's index only, with no midpoints or refinement (fault builds)")
    sub = commands.add_parser("samples", help="write one cell of the merged library a file, for doc/samples")
    sub.add_argument("--out", type=Path, default=Path("doc/samples"))
    sub.add_argument("cells", nargs="*", default=list(DEFAULT_CELLS))
    sub.set_defaults(run=command_samples)
    sub = commands.add_parser("report", help="run the path cases and write the correlation report")
    sub.add_argument("--cases", type=Path, default=CASE_FOLDER)
    sub.add_argument("cells", nargs="*", default=list(DEFAULT_CELLS), help="the cells of the build")
    sub.set_defaults(run=command_report)
    args = parser.parse_args(argv)
    since = TALLY.mark()
    try:
        args.run(args)
    except (SetupError, kit.KitError, flow.CharacteriseError, flow.MeasureError, liberty.LibertyError,
            CacheError, DeckError, GridError, LogicError, fit.FitError, PathError) as error:
        print(f"zupathcheck: {error}", file=sys.stderr)
        return 1
    finally:
        # Say how busy the workers were, also after a failure
        print(f"zupathcheck {args.command}: {TALLY.line(since=since)}", flush=True)
    return 0
