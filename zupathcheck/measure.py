# ngspice runs and their results

import io
import math
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .cache import Cache, file_digest, section_key
from .decks import ROW_END, fill

# Most result rows in one control script; a section is never split
POINTS_PER_DECK = 100


class MeasureError(Exception):
    pass


class Tally:
    """ngspice seconds of this process, against the time its workers had."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = 0
        self.seconds = 0.0
        self.workers = 0
        self.started = time.monotonic()

    def add(self, seconds):
        with self.lock:
            self.runs += 1
            self.seconds += seconds

    def pool(self, workers):
        with self.lock:
            self.workers = max(self.workers, workers)

    def mark(self):
        """The runs and seconds so far and the time, for a line about what follows."""
        with self.lock:
            return self.runs, self.seconds, time.monotonic()

    def share(self, wall, since=(0, 0.0)):
        """ngspice's share of the workers' time over wall seconds after since, or None without a run."""
        runs, seconds = self.runs - since[0], self.seconds - since[1]
        if runs == 0:
            return None
        if self.workers < 1 or wall <= 0:
            raise MeasureError(f"{runs} ngspice runs with {self.workers} workers in {wall:g} s cannot be shared")
        return seconds / (self.workers * wall)

    def line(self, wall=None, since=None):
        runs, seconds, started = since or (0, 0.0, self.started)
        wall = time.monotonic() - started if wall is None else wall
        share = self.share(wall, (runs, seconds))
        if share is None:
            return f"ngspice ran no script in {wall / 60:.1f} min"
        workers = f"{self.workers} worker" + ("s" if self.workers != 1 else "")
        scripts = f"{self.runs - runs} script" + ("s" if self.runs - runs != 1 else "")
        return (f"ngspice ran {scripts} for {(self.seconds - seconds) / 60:.1f} core-min in "
                f"{wall / 60:.1f} min on {workers}, {100 * share:.1f}% of the workers' time")


# Every run of this process adds to it
TALLY = Tally()


@dataclass
class Section:
    text: str
    fields: tuple
    label: str
    points: list
    # Called with the section's rows before they are cached; raises MeasureError on a row it refuses
    check: object = None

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


# ngspice's words for an analysis that stopped short or a control line that failed. It then goes on
# with the script and exits 0, and a meas may still read the part that was simulated, so the log is
# the only sure sign. A control expression that names a missing vector only warns, and its line does
# nothing.
FAILED = re.compile(r"simulation\(s\) aborted|timestep too small|transient op failed|^\s*error\b|"
                    r"^warning from checkvalid", re.IGNORECASE)

# The deck echoes this to the log after each results row, so a failure in the log falls to its point
ROW_MARK = "zupathcheck row"
RESULTS_ECHO = re.compile(r'echo "(\d+),(\d+),.*" >> results\.csv')


def marked(body):
    """The control lines with a log line after each results row that names its section and point."""
    lines = []
    for line in body.splitlines():
        lines.append(line)
        found = RESULTS_ECHO.fullmatch(line.strip())
        if found:
            lines.append(f'echo "{ROW_MARK} {found[1]},{found[2]}"')
    return "\n".join(lines)


def log_failures(log, chunk):
    """The first line of the log that tells of an analysis stopped short or a control line that failed,
    by (section, point) of the chunk.

    The analyses of a point run after the row of the point before it, so a failure falls to
    the first point whose row the log has not yet marked; one after the last row falls to None.
    """
    order = [(sid, index) for sid, section in enumerate(chunk) for index in range(section.rows)]
    following = 0
    failures = {}
    for line in log.splitlines():
        if line.startswith(ROW_MARK):
            try:
                following = order.index(tuple(int(part) for part in line[len(ROW_MARK):].split(","))) + 1
            except ValueError:
                raise MeasureError(f"unreadable row mark {line!r} in the ngspice log") from None
        elif FAILED.search(line):
            failures.setdefault(order[following] if following < len(order) else None, line.strip())
    return failures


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
    (folder / "deck.sp").write_text(fill(job.template, {**job.fields, "SECTIONS": marked(body)}))
    # With -o, ngspice writes its output and its errors to the log line by line in the order they come
    log = folder / "ngspice.log"
    with open(folder / "console.log", "w") as console:
        started = time.monotonic()
        done = subprocess.run(["ngspice", "-b", "-o", log.name, "deck.sp"], cwd=folder, stdout=console,
                              stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(folder)})
        TALLY.add(time.monotonic() - started)
    results = folder / "results.csv"
    if done.returncode != 0:
        raise MeasureError(f"{job.name}: ngspice exited {done.returncode}, see {log} and {folder / 'console.log'}")
    if not log.is_file():
        raise MeasureError(f"{job.name}: ngspice wrote no log, see {folder / 'console.log'}")
    try:
        failures = log_failures(log.read_text(errors="replace"), chunk)
    except MeasureError as error:
        raise MeasureError(f"{job.name}: {error}, see {log}") from None
    if None in failures:
        raise MeasureError(f"{job.name}: ngspice failed after the last row: {failures[None]}, see {log}")
    if not results.is_file():
        raise MeasureError(f"{job.name}: ngspice wrote no results, see {log}")
    grouped = {sid: [] for sid in range(len(chunk))}
    for line in results.read_text().splitlines():
        head, _, rest = line.partition(",")
        try:
            grouped[int(head)].append(rest)
        except (ValueError, KeyError):
            raise MeasureError(f"{job.name}: unreadable results line {line!r}") from None
    return [("\n".join(grouped[sid]), section,
             [f"{section.label} point {index} ({section.points[index]}): ngspice failed: {line}, see {log}"
              for (failed, index), line in failures.items() if failed == sid])
            for sid, section in enumerate(chunk)]


def run_jobs(jobs, build, workers=None, points=POINTS_PER_DECK):
    """Run every section not in the cache, a pool of workers, one run folder each, with at most the given
    points in a script where the sections allow.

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
                results[(number, position)] = checked(parse_rows("\n".join(lines), section), section)
        group = []
        count = 0
        for position in pending:
            if group and count + job.sections[position].rows > points:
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
        try:
            return number, group, _run_chunk(folder, job, [job.sections[p] for p in group])
        except MeasureError as error:
            return number, group, error

    # Report each job's sections as its scripts finish
    queued = {}
    for number, group in chunks:
        queued[number] = queued.get(number, 0) + len(group)
    finished = dict.fromkeys(queued, 0)
    if chunks:
        print(f"{len(chunks)} scripts of {sum(queued.values())} sections to run, "
              f"{sum(len(job.sections) for job in jobs) - sum(queued.values())} sections from the cache", flush=True)

    problems = []
    workers = workers or worker_count()
    if chunks:
        TALLY.pool(workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in as_completed([pool.submit(work, item) for item in enumerate(chunks)]):
            number, group, parts = future.result()
            finished[number] += len(group)
            failed = isinstance(parts, Exception)
            print(progress_line(jobs[number].name, finished[number], queued[number], "failed" if failed else "done"),
                  flush=True)
            if failed:
                problems.append(str(parts))
                continue
            for position, (text, section, failures) in zip(group, parts):
                # A section with a point that failed is not cached, even where its rows read
                if failures:
                    problems += failures
                    continue
                try:
                    rows = checked(parse_rows(text, section), section)
                except MeasureError as error:
                    problems.append(str(error))
                    continue
                cache.put(jobs[number].keys[position], cache_lines(rows))
                results[(number, position)] = rows
    if problems:
        raise MeasureError("\n".join(problems))
    return [[results[(number, position)] for position in range(len(job.sections))]
            for number, job in enumerate(jobs)]


def progress_line(name, finished, queued, outcome):
    return f"{name}: {finished} of {queued} sections run, last script {outcome}"


def checked(rows, section):
    if section.check is not None:
        section.check(rows)
    return rows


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
