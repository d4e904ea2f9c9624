# ngspice runs and their results

import io
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .cache import Cache, file_digest, section_key
from .decks import ROW_END, fill

# Most result rows in one control script; a section is never split
POINTS_PER_DECK = 100


class MeasureError(Exception):
    pass


@dataclass
class Section:
    text: str
    fields: tuple
    label: str
    points: list

    @property
    def rows(self):
        return len(self.points)


@dataclass
class Job:
    name: str
    template: str
    fields: dict
    sections: list
    included: list
    osdi: Path
    keys: list = field(default_factory=list)


def parse_rows(text, section, width=None):
    """Check every row of one section and return them as an array.

    An empty field is the mark of a failed meas, and it is an error that names the point.
    A row must end in the end marker, because a row cut just after a digit still parses.
    """
    width = width or len(section.fields)
    rows = {}
    problems = []
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = [part.strip() for part in line.split(",")]
        try:
            index = int(parts[0])
        except ValueError:
            problems.append(f"{section.label}: unreadable row {line!r}")
            continue
        if not 0 <= index < section.rows:
            problems.append(f"{section.label}: row for unknown point {index}")
            continue
        if index in rows:
            problems.append(f"{section.label} point {index}: a second row")
            continue
        where = f"{section.label} point {index} ({section.points[index]})"
        if parts[-1] != ROW_END:
            problems.append(f"{where}: row not closed by {ROW_END!r}, it may be cut short: {line!r}")
            continue
        values = parts[1:-1]
        if len(values) != width:
            problems.append(f"{where}: {len(values)} values, expected {width}")
            continue
        failed = [name for name, value in zip(section.fields, values) if value == ""]
        if failed:
            problems.append(f"{where}: measure failed: {', '.join(failed)}")
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            problems.append(f"{where}: unreadable value in {line!r}")
            continue
        if not all(math.isfinite(number) for number in numbers):
            problems.append(f"{where}: value not finite in {line!r}")
            continue
        rows[index] = numbers
    missing = [index for index in range(section.rows) if index not in rows]
    for index in missing:
        if not any(f"point {index} " in problem for problem in problems):
            problems.append(f"{section.label} point {index} ({section.points[index]}): no result")
    if problems:
        raise MeasureError("; ".join(problems))
    return np.loadtxt(io.StringIO("\n".join(",".join(repr(v) for v in rows[i]) for i in range(section.rows))),
                      delimiter=",", ndmin=2)


def cache_lines(rows):
    """Rows as the cache keeps them: the index, every value and the end marker."""
    return [",".join([str(index)] + [f"{value:.9g}" for value in row] + [ROW_END]) for index, row in enumerate(rows)]


def _spiceinit(osdi):
    return f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n"


def _run_chunk(folder, job, chunk):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(_spiceinit(job.osdi))
    # Copy the netlist in, so the deck and its cache key do not depend on where the build lies
    shutil.copyfile(job.included[0], folder / Path(job.included[0]).name)
    body = "\n\n".join(section.text.replace("@SID@", str(sid)) for sid, section in enumerate(chunk))
    (folder / "deck.sp").write_text(fill(job.template, {**job.fields, "SECTIONS": body}))
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(folder)})
    results = folder / "results.csv"
    if done.returncode != 0:
        raise MeasureError(f"{job.name}: ngspice exited {done.returncode}, see {folder / 'ngspice.log'}")
    if not results.is_file():
        raise MeasureError(f"{job.name}: ngspice wrote no results, see {folder / 'ngspice.log'}")
    grouped = {sid: [] for sid in range(len(chunk))}
    for line in results.read_text().splitlines():
        head, _, rest = line.partition(",")
        try:
            grouped[int(head)].append(rest)
        except (ValueError, KeyError):
            raise MeasureError(f"{job.name}: unreadable results line {line!r}") from None
    return [("\n".join(grouped[sid]), section) for sid, section in enumerate(chunk)]


def run_jobs(jobs, build, workers=None):
    """Run every section not in the cache, a pool of workers, one run folder each.

    Returns, per job, one array per section (rows are points, columns the section's fields).
    """
    build = Path(build)
    cache = Cache(build / "cache")
    results = {}
    chunks = []
    for number, job in enumerate(jobs):
        common = _spiceinit(job.osdi) + fill(job.template, {**job.fields, "SECTIONS": ""})
        digests = [file_digest(path) for path in job.included]
        job.keys = [section_key(common, section.text, job.included, digests) for section in job.sections]
        pending = []
        for position, (key, section) in enumerate(zip(job.keys, job.sections)):
            lines = cache.get(key, section.rows, len(section.fields))
            if lines is None:
                pending.append(position)
            else:
                results[(number, position)] = parse_rows("\n".join(lines), section)
        group = []
        count = 0
        for position in pending:
            if group and count + job.sections[position].rows > POINTS_PER_DECK:
                chunks.append((number, group))
                group, count = [], 0
            group.append(position)
            count += job.sections[position].rows
        if group:
            chunks.append((number, group))

    def work(item):
        serial, (number, group) = item
        job = jobs[number]
        folder = build / "runs" / f"{job.name}_{serial}"
        return number, group, _run_chunk(folder, job, [job.sections[p] for p in group])

    problems = []
    with ThreadPoolExecutor(max_workers=workers or worker_count()) as pool:
        for outcome in pool.map(guard(work), enumerate(chunks)):
            if isinstance(outcome, Exception):
                problems.append(str(outcome))
                continue
            number, group, parts = outcome
            for position, (text, section) in zip(group, parts):
                try:
                    rows = parse_rows(text, section)
                except MeasureError as error:
                    problems.append(str(error))
                    continue
                cache.put(jobs[number].keys[position], cache_lines(rows))
                results[(number, position)] = rows
    if problems:
        raise MeasureError("\n".join(problems))
    return [[results[(number, position)] for position in range(len(job.sections))]
            for number, job in enumerate(jobs)]


def worker_count():
    """One worker per core this process may use, which is what nproc reports."""
    return len(os.sched_getaffinity(0)) or 1


def guard(function, errors=(MeasureError,)):
    """The function with the given errors returned instead of raised, for a pool's map."""
    def guarded(item):
        try:
            return function(item)
        except errors as error:
            return error
    return guarded
