# Correlation report

import csv
import math
from pathlib import Path

from . import characterise as flow
from . import paths
from .cases import PathError

FIGURES = ("project", "shipped", "linear", "effort")
TITLES = {"project": "OpenSTA, project Liberty", "shipped": "OpenSTA, shipped Liberty",
          "linear": "OpenSTA, linear library", "effort": "effort model"}
PATH_COLUMNS = ("case", "flavours", "classes", "stages", "input_slew_ps", "input_edge", "blocked_by", "ngspice_ps",
                "project_ps", "project_pct", "shipped_ps", "shipped_pct", "linear_ps", "linear_pct", "effort_ps",
                "effort_pct", "effort_bound_pct", "alone_ps", "alone_pct")
STAGE_COLUMNS = ("case", "stage", "cell", "flavour", "pin", "output", "when", "sense", "edge", "klass", "wire_ff",
                 "fanout", "load_ff", "ngspice_delay_ps", "ngspice_slew_ps", "project_delay_ps", "project_pct",
                 "project_slew_ps", "shipped_delay_ps", "shipped_pct", "linear_delay_ps", "linear_pct",
                 "effort_delay_ps", "effort_pct", "effort_slew_ps", "alone_delay_ps", "waveform_pct")
# A stage error past this share of its ngspice delay is counted in the spread, as the path gate's bound
STAGE_PAST_PCT = 10.0
# Histogram bins of stage delay error in percent; the outer bins are open
BIN_PCT = 2.0
BIN_RANGE = 20.0
BAR = 40


def report_folder(build):
    return Path(build) / "report"


def write_csv(results, build):
    folder = report_folder(build)
    flow.write_rows([{name: result.get(name) for name in PATH_COLUMNS} for result in results],
                    folder / "paths.csv", PATH_COLUMNS)
    flow.write_rows([{name: row.get(name) for name in STAGE_COLUMNS} for result in results for row in result["rows"]],
                    folder / "stages.csv", STAGE_COLUMNS)
    return folder / "paths.csv", folder / "stages.csv"


KEPT_OUT_COLUMNS = ("cell", "pin", "output", "when", "klass", "error_pct", "margin_pct")


def write_kept_out(kept_out, build):
    """The arcs that the report kept out of the effort model, for make test."""
    rows = [dict(zip(KEPT_OUT_COLUMNS, (*key, klass, error, margin)))
            for key, (error, klass, margin) in sorted(kept_out.items())]
    flow.write_rows(rows, report_folder(build) / "kept_out.csv", KEPT_OUT_COLUMNS)


def read_stage_rows(path):
    """Stage rows back from stages.csv, numbers as floats and empty fields as None."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing: run make report")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != STAGE_COLUMNS:
            raise PathError(f"{path}: columns {reader.fieldnames} are not {list(STAGE_COLUMNS)}")
        return list(reader)


# Histograms

def bin_edges():
    count = int(round(2 * BIN_RANGE / BIN_PCT))
    return [-BIN_RANGE + index * BIN_PCT for index in range(count + 1)]


def bin_index(value, edges):
    """0 for the open bin below the first edge, len(edges) for the open bin past the last."""
    if not math.isfinite(value):
        raise PathError(f"error {value} is not finite")
    for index, edge in enumerate(edges):
        if value < edge:
            return index
    return len(edges)


def histogram(values, edges=None):
    edges = bin_edges() if edges is None else edges
    counts = [0] * (len(edges) + 1)
    for value in values:
        counts[bin_index(value, edges)] += 1
    return counts


def bin_label(index, edges):
    if index == 0:
        return f"below {edges[0]:+g}"
    if index == len(edges):
        return f"{edges[-1]:+g} and up"
    return f"{edges[index - 1]:+g} to {edges[index]:+g}"


def groups(rows):
    """Stage rows by flavour and arc class."""
    found = {}
    for row in rows:
        found.setdefault((row["flavour"], row["klass"]), []).append(row)
    return dict(sorted(found.items()))


def text_histograms(rows):
    edges = bin_edges()
    lines = []
    for (flavour, klass), members in groups(rows).items():
        for figure in FIGURES:
            values = [float(row[f"{figure}_pct"]) for row in members if row.get(f"{figure}_pct") not in (None, "")]
            if not values:
                continue
            counts = histogram(values, edges)
            largest = max(counts)
            lines += [f"{flavour} {klass}, {TITLES[figure]}, {len(values)} stages", "```"]
            for index, count in enumerate(counts):
                bar = "#" * (round(BAR * count / largest) if largest else 0)
                lines.append(f"{bin_label(index, edges):>16} % {count:4d} {bar}")
            lines += ["```", ""]
    return lines


def png_histograms(rows, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    edges = [-BIN_RANGE - BIN_PCT] + bin_edges() + [BIN_RANGE + BIN_PCT]
    for (flavour, klass), members in groups(rows).items():
        figure_, axes = pyplot.subplots(figsize=(7, 4))
        for figure in FIGURES:
            values = [float(row[f"{figure}_pct"]) for row in members if row.get(f"{figure}_pct") not in (None, "")]
            if values:
                clipped = [min(max(value, edges[0] + 0.5), edges[-1] - 0.5) for value in values]
                axes.hist(clipped, bins=edges, histtype="step", linewidth=1.5, label=TITLES[figure])
        axes.set_xlabel("stage delay error against ngspice (%), outer bins open")
        axes.set_ylabel("stages")
        axes.set_title(f"{flavour} flavour, {klass} arcs")
        axes.legend(fontsize=8)
        path = folder / f"{flavour}_{klass}.png"
        figure_.tight_layout()
        figure_.savefig(path, dpi=100)
        pyplot.close(figure_)
        written.append(path)
    return written


# Markdown

def _value(value, digits=2, sign=False):
    if value is None or value == "":
        return "blocked"
    return f"{float(value):+.{digits}f}" if sign else f"{float(value):.{digits}f}"


def gate_lines(results, bounds):
    results = [result for result in results if not result.get("unmet")]
    unblocked = [result for result in results if not result["blocked_by"]]
    lines = ["| figure | bound | worst path | error | verdict |", "|---|---|---|---|---|"]
    project = paths.worst([result for result in results if not paths.liberty_rows(result["blocked_by"])],
                          "project_pct")
    lines.append(f"| {TITLES['project']} | {paths.STA_BOUND_PCT:g}% | {project['case']} | "
                 f"{project['project_pct']:+.2f}% | {'pass' if paths.within(project['project_pct'], paths.STA_BOUND_PCT) else 'FAIL'} |")
    for klass, bound in bounds.items():
        members = [result for result in unblocked if klass in result["classes"].split()]
        worst = paths.worst(members, "effort_pct")
        ok = all(paths.within(result["effort_pct"], result["effort_bound_pct"]) for result in members)
        lines.append(f"| {TITLES['effort']}, paths with {klass} stages | {worst['effort_bound_pct']:g}% "
                     f"(largest class bound) | {worst['case']} | {worst['effort_pct']:+.2f}% | "
                     f"{'pass' if ok else 'FAIL'} |")
    for figure in ("shipped", "linear"):
        worst = paths.worst(unblocked, f"{figure}_pct")
        lines.append(f"| {TITLES[figure]} | reported | {worst['case']} | {worst[f'{figure}_pct']:+.2f}% | - |")
    return lines


def flavour_group(result):
    """A path's flavour, or mixed for a path across flavours."""
    flavours = result["flavours"].split()
    return flavours[0] if len(flavours) == 1 else "mixed"


def flavour_lines(results):
    """The worst path of each figure per flavour, the project's Liberty over the paths it links."""
    order = [flavour for flavour in ("R", "L", "SL", "mixed") if any(flavour_group(r) == flavour for r in results)]
    lines = ["| flavour | paths | " + " | ".join(TITLES[figure] for figure in FIGURES) + " |",
             "|---|---|" + "---|" * len(FIGURES)]
    for flavour in order:
        members = [result for result in results if flavour_group(result) == flavour]
        cells = []
        for figure in FIGURES:
            chosen = [result for result in members if result.get(f"{figure}_pct") is not None
                      and (figure != "project" or not paths.liberty_rows(result["blocked_by"]))
                      and (figure == "project" or not result["blocked_by"])]
            if not chosen:
                cells.append("blocked")
                continue
            worst = paths.worst(chosen, f"{figure}_pct")
            cells.append(f"{worst[f'{figure}_pct']:+.2f}%, {worst['case']}")
        lines.append(f"| {flavour} | {len(members)} | " + " | ".join(cells) + " |")
    return lines


def bound_lines(bounds):
    lines = ["| class | path bound | measured | worst played-back delay error | where | worst calibration path | "
             "case | calibration cases | blocked calibration cases | not in this build |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for klass, bound in bounds.items():
        lines.append(f"| {klass} | {bound['committed_pct']:g}% | {bound['bound_pct']:.2f}% | {bound['playback_pct']:.2f}% | "
                     f"{bound['playback_at']} | {bound['calibration_pct']:+.2f}% | {bound['case']} | {bound['cases']} | "
                     f"{', '.join(bound['blocked_cases']) or '-'} | {', '.join(bound['unbuilt_cases']) or '-'} |")
    return lines


def stage_errors(rows, figure):
    """The stage errors of one figure, as (error, row), refusing an error that is not a finite number."""
    found = []
    for row in rows:
        value = row.get(f"{figure}_pct")
        if value is None or value == "":
            continue
        try:
            error = float(value)
        except (TypeError, ValueError):
            raise paths.PathError(f"case {row['case']} stage {row['stage']}: {figure} error {value!r} is not a number") from None
        if not math.isfinite(error):
            raise paths.PathError(f"case {row['case']} stage {row['stage']}: {figure} error {error} is not finite")
        found.append((error, row))
    return found


def spread(rows, figure, past=STAGE_PAST_PCT):
    """Largest, median and share past the limit of one figure's stage errors, or None without stages."""
    errors = stage_errors(rows, figure)
    if not errors:
        return None
    largest, where = max(errors, key=lambda item: abs(item[0]))
    ordered = sorted(error for error, _ in errors)
    middle = len(ordered) // 2
    median = ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2
    over = sum(1 for error, _ in errors if abs(error) > past)
    return {"stages": len(errors), "largest_pct": largest, "case": where["case"], "stage": where["stage"],
            "median_pct": median, "past": over, "past_share": over / len(errors)}


def spread_lines(results):
    rows = [row for result in results for row in result["rows"]]
    lines = [f"| class | figure | stages | largest | where | median | past {STAGE_PAST_PCT:g}% |",
             "|---|---|---|---|---|---|---|"]
    for klass in sorted({row["klass"] for row in rows}):
        members = [row for row in rows if row["klass"] == klass]
        for figure in FIGURES:
            found = spread(members, figure)
            if found is None:
                continue
            lines.append(f"| {klass} | {TITLES[figure]} | {found['stages']} | {found['largest_pct']:+.2f}% | "
                         f"{found['case']} stage {found['stage']} | {found['median_pct']:+.2f}% | "
                         f"{found['past']} ({100 * found['past_share']:.0f}%) |")
    return lines


def cancelling_paths(results, figure, past=STAGE_PAST_PCT):
    """Paths within the gate's 10% whose largest stage error lies past it, with that stage."""
    found = []
    for result in results:
        if result.get(f"{figure}_pct") is None or abs(result[f"{figure}_pct"]) > past:
            continue
        errors = stage_errors(result["rows"], figure)
        largest, row = max(errors, key=lambda item: abs(item[0]))
        if abs(largest) > past:
            found.append((result, largest, row))
    return found


def cancelling_lines(results):
    found = [(figure, *item) for figure in ("project", "effort") for item in cancelling_paths(results, figure)]
    if not found:
        return [f"No path within {STAGE_PAST_PCT:g}% has a stage past {STAGE_PAST_PCT:g}%."]
    lines = ["| case | figure | path error | largest stage error | stage |", "|---|---|---|---|---|"]
    for figure, result, largest, row in found:
        lines.append(f"| {result['case']} | {TITLES[figure]} | {result[f'{figure}_pct']:+.2f}% | "
                     f"{largest:+.2f}% | {row['stage']} ({row['cell']} {row['edge']}) |")
    return lines


def waveform_lines(results):
    lines = ["| class | worst waveform effect | where | stages run alone |", "|---|---|---|---|"]
    rows = [row for result in results for row in result["rows"] if "waveform_pct" in row]
    for klass in sorted({row["klass"] for row in rows}):
        members = [row for row in rows if row["klass"] == klass]
        worst = max(members, key=lambda row: abs(row["waveform_pct"]))
        lines.append(f"| {klass} | {worst['waveform_pct']:+.2f}% | {worst['case']} stage {worst['stage']} | "
                     f"{len(members)} |")
    return lines


def path_lines(results):
    lines = ["| case | flavours | classes | stages | input | ngspice ps | project ps | % | shipped ps | % | "
             "linear ps | % | effort ps | % | effort bound | blocked by |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        cells = [result["case"], result["flavours"], result["classes"], str(result["stages"]),
                 f"{result['input_slew_ps']:g} ps {result['input_edge']}", f"{result['ngspice_ps']:.2f}"]
        for figure in FIGURES:
            cells += [_value(result[f"{figure}_ps"]), _value(result[f"{figure}_pct"], sign=True)]
        cells.append(_value(result["effort_bound_pct"]) + ("%" if result["effort_bound_pct"] else ""))
        cells.append(result["blocked_by"] or "-")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def stage_lines(results):
    lines = ["| case | stage | arc | edge | load fF | ngspice ps | project % | shipped % | linear % | effort % | "
             "slew ngspice / project / effort ps | waveform % |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for row in result["rows"]:
            arc = f"{row['cell']} {row['pin']} to {row['output']}" + (f" ({row['when']})" if row["when"] else "")
            slews = " / ".join(_value(row.get(name), 1) for name in ("ngspice_slew_ps", "project_slew_ps",
                                                                     "effort_slew_ps"))
            load = _value(row.get("load_ff"), 2) if row.get("load_ff") is not None else f"{row['wire_ff']:g} + pins"
            cells = [row["case"], str(row["stage"]), arc, row["edge"], load, f"{row['ngspice_delay_ps']:.2f}"]
            cells += [_value(row.get(f"{figure}_pct"), sign=True) for figure in FIGURES]
            cells += [slews, _value(row["waveform_pct"], sign=True) if "waveform_pct" in row else "-"]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def second_lines(results):
    lines = ["| case | ngspice path ps | sum of stages run alone ps | difference | limit |", "|---|---|---|---|---|"]
    for result in results:
        if result.get("alone_ps") is not None:
            limit = "reported"
            if result["case"] == paths.SUM_CASE:
                verdict = "within" if paths.within(result["alone_pct"], paths.SUM_PCT) else "past, a listed miss"
                limit = f"{paths.SUM_PCT:g}%, {verdict}"
            lines.append(f"| {result['case']} | {result['ngspice_ps']:.2f} | {result['alone_ps']:.2f} | "
                         f"{result['alone_pct']:+.2f}% | {limit} |")
    return lines


def outside_lines(outside):
    if not outside:
        return []
    lines = ["These cases name a cell that this build does not characterise and were not run. CI builds a sample "
             "of the library, and `make report` on the whole library runs them.", "",
             "| case | cells not built |", "|---|---|"]
    lines += [f"| {name} | {', '.join(missing)} |" for name, missing in sorted(outside.items())]
    return lines + [""]


def refused_lines(refusals, reasons):
    """The cases refused for a design rule, each with the rule it is marked to break and every break found."""
    if not refusals:
        return ["No case was refused.", ""]
    lines = ["These cases break a design rule (`max_transition`, `max_capacitance`, or a load that the timed "
             "output's tables do not hold) and were not timed or gated. Each is marked refused in its file, "
             "and the run stops on a refused case that is not.", "",
             "| case | marked | refused for |", "|---|---|---|"]
    lines += [f"| {name} | {reasons.get(name, '')} | {'<br>'.join(breaks)} |" for name, breaks in sorted(refusals.items())]
    return lines + [""]


def unmet_lines(results):
    """The cases written as failing, each with the gates it misses; their rows stand in signoff/pending."""
    marked = [result for result in results if result.get("unmet")]
    if not marked:
        return ["No case is written as failing.", ""]
    lines = ["These cases are written as failing. They are simulated, timed and reported, and left out of the "
             "gates above while each misses a gate and its row stands in the list of unmet figures.", "",
             "| case | marked | OpenSTA, project Liberty | effort model | row |", "|---|---|---|---|---|"]
    for result in marked:
        lines.append(f"| {result['case']} | {result['unmet']} | {_value(result['project_pct'], sign=True)}% | "
                     f"{_value(result['effort_pct'], sign=True)}% | {paths.unmet_row(result['case'])} |")
    return lines + [""]


def markdown(results, bounds, pending_text, run_line, histograms, pngs, outside=None, refused=None):
    blocked = [result for result in results if result["blocked_by"]]
    lines = ["# Path correlation", "",
             f"{run_line} Each path was simulated in ngspice at transistor level and timed by OpenSTA on three "
             "libraries. The effort model predicted it stage by stage from the case's input slew. Errors are "
             "against ngspice, and a stage's delay is the difference of the arrivals at its input and output.", "",
             "## Gates", ""] + gate_lines(results, bounds) + [
             "", "## Flavours", "",
             "The worst path of each figure among the paths of one flavour, and among the paths that mix "
             "flavours along their chain.", ""] + flavour_lines(results) + [
             "", "## Stage errors", "",
             "A path's error is the sum of its stage errors, so a path can pass its gate while single stages "
             f"stray further. The spread of the stage errors per arc class shows it, and the paths below "
             f"passed with at least one stage past {STAGE_PAST_PCT:g}%.", ""] + spread_lines(results) + [
             ""] + cancelling_lines(results) + [
             "", "## Class bounds", "",
             "A class's path bound is committed in `zupathcheck/paths.py` and must be at least its measurement on "
             "every run. The measurement is the worst relative delay error of the class's models at the unseen "
             "playback points, plus the worst whole-path error of the effort model on the class's calibration "
             "cases. These hold only "
             "stages of the class, at the conditions the model leaves out: INVx1 at fanout four with no wire, "
             "from edges of 10, 80, 160 and 320 ps, a slow edge through large and small loads, a BUFx8 chain "
             "up to the largest load that keeps max_transition, a MAJx2 chain entered at every input, and XNOR2xp5 chains in both senses "
             "and at fanout four from a 160 ps edge. There the stage outputs drive real gates, whose late Miller charge stretches "
             "the edge, and each stage sees the real output of the stage before it instead of the kit's driver edge.", ""
             ] + bound_lines(bounds) + [
             "", "The waveform effect is the change in a stage's delay when the stage is run alone from the kit's "
             "driver edge (PreDriver20.5) at the slew that reached it in the path deck.", ""] + waveform_lines(results) + [
             "", "## Second simulation", ""] + second_lines(results) + [
             "", "## Paths", ""] + path_lines(results) + [""] + outside_lines(outside or {}) + [
             "## Refused cases", ""] + refused_lines(*(refused or ({}, {}))) + [
             "## Cases written as failing", ""] + unmet_lines(results)
    if blocked:
        lines += ["Blocked paths were simulated. A path through a cell that is not written cannot be timed on "
                  "the project's libraries or by the effort model. A path through an arc whose model was left out is "
                  "timed and gated on the project's Liberty, and only the linear library and the effort model wait "
                  "for its row in the list of unmet figures to be closed.", ""]
    lines += ["## Stages", ""] + stage_lines(results) + [
              "", "## Histograms", "",
              f"Stage delay errors per flavour and arc class, in bins of {BIN_PCT:g}%. The PNG files are "
              + ", ".join(f"`histograms/{path.name}`" for path in pngs) + " under this report's folder.", ""] + histograms + [
              "## Unmet figures", "", "```"] + pending_text.strip().splitlines() + ["```", ""]
    return "\n".join(lines)


def short_copy(text):
    """The report up to its stage table, for doc/reports."""
    head = text.split("\n## Stages\n")[0].rstrip() + "\n"
    return head + ("\nThe stage table, the histograms and the list of unmet figures are in the full report, "
                   "`build/report/correlation.md`.\n")


def write(results, bounds, build, pending_path, run_line, outside=None, refused=None):
    """The correlation report; refused is (breaks by case, marked reason by case)."""
    write_csv(results, build)
    folder = report_folder(build)
    rows = [row for result in results for row in result["rows"]]
    pngs = png_histograms(rows, folder / "histograms")
    text = markdown(results, bounds, Path(pending_path).read_text(), run_line, text_histograms(rows), pngs, outside,
                    refused)
    breaks, reasons = refused or ({}, {})
    with open(folder / "refused.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("case", "marked", "refused_for"))
        for name, found in sorted(breaks.items()):
            writer.writerows((name, reasons.get(name, ""), line) for line in found)
    path = folder / "correlation.md"
    path.write_text(text)
    (folder / "correlation_short.md").write_text(short_copy(text))
    return path
