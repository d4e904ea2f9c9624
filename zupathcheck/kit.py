# ASAP7 kit access

import functools
import gzip
import os
import re
import zlib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = {"tt": "TT", "ff": "FF", "ss": "SS"}
KINDS = ("AO", "OA", "SIMPLE", "INVBUF")
SUPPLY_PORTS = ("VDD", "VSS")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Attributes the four libraries must agree on
UNIT_ATTRIBUTES = (
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)
MEASUREMENT_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
)
AGREED_ATTRIBUTES = UNIT_ATTRIBUTES + MEASUREMENT_ATTRIBUTES

# Library-level items copied into a written header
HEADER_SKIPPED_ATTRIBUTES = {"comment", "date", "revision"}
HEADER_COMPLEX_ATTRIBUTES = {"voltage_map", "capacitive_load_unit"}
HEADER_GROUPS = {"operating_conditions", "input_voltage", "output_voltage", "normalized_driver_waveform"}
WAVEFORM_GROUP = "normalized_driver_waveform"
WAVEFORM_VARIABLES = ("input_net_transition", "normalized_voltage")
WAVEFORM_EDGES = ("rise", "fall")

TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}
RESISTANCE_UNITS = {"ohm": 1.0, "kohm": 1e3, "Mohm": 1e6}
VOLTAGE_UNITS = {"mV": 1e-3, "V": 1.0}
CURRENT_UNITS = {"nA": 1e-9, "uA": 1e-6, "mA": 1e-3, "A": 1.0}
POWER_UNITS = {"fW": 1e-15, "pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}


class KitError(Exception):
    pass


# Roots and files

def kit_roots(environ=None) -> tuple[Path, Path]:
    environ = os.environ if environ is None else environ
    roots = []
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        value = environ.get(variable, "")
        if not value:
            raise KitError(f"{variable} is not set")
        root = Path(value)
        if not root.is_dir():
            raise KitError(f"{variable} points to {root}, which is not a directory")
        roots.append(root)
    return roots[0], roots[1]


def _flavour(flavour: str) -> str:
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour {flavour!r} (known: {', '.join(FLAVOURS)})")
    return flavour


def _corner(corner: str) -> str:
    key = str(corner).lower()
    if key not in CORNERS:
        raise KitError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    return key


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} {path} does not exist")
    return path


def _single_real_file(folder: Path, pattern: str, what: str) -> Path:
    # Resolve links first, because the kit ships some dated names as links to a newer file
    real = set()
    for candidate in folder.glob(pattern):
        try:
            real.add(candidate.resolve(strict=True))
        except (OSError, RuntimeError):
            raise KitError(f"{what}: {candidate} is a broken link") from None
    if not real:
        raise KitError(f"{what}: no file matches {folder / pattern}")
    if len(real) > 1:
        names = ", ".join(sorted(path.name for path in real))
        raise KitError(f"{what}: {len(real)} files match {folder / pattern} ({names})")
    return real.pop()


def model_card(pdk_root, corner) -> Path:
    name = f"7nm_{CORNERS[_corner(corner)]}.pm"
    return _existing(Path(pdk_root) / "asap7" / "models" / "ngspice" / name, "model card")


def osdi_model(pdk_root) -> Path:
    return _existing(Path(pdk_root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi", "OSDI model")


def cdl_file(pdk_root, flavour) -> Path:
    name = f"asap7sc7p5t_28_{_flavour(flavour)}.cdl"
    return _existing(Path(pdk_root) / "asap7" / "netlist" / name, "CDL netlist")


def lef_file(flow_home, flavour) -> Path:
    folder = Path(flow_home) / "platforms" / "asap7" / "lef"
    pattern = f"asap7sc7p5t_28_{_flavour(flavour)}_1x_*.lef"
    return _single_real_file(folder, pattern, f"LEF of flavour {flavour}")


def library_files(flow_home, flavour, corner) -> dict[str, Path]:
    folder = Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM"
    vt = FLAVOURS[_flavour(flavour)]
    pvt = CORNERS[_corner(corner)]
    files = {}
    for kind in KINDS:
        pattern = f"asap7sc7p5t_{kind}_{vt}_{pvt}_nldm_*.lib.gz"
        files[kind] = _single_real_file(folder, pattern, f"{kind} library {vt} {pvt}")
    return files


def cell_name(cell: str, flavour: str) -> str:
    suffix = f"_ASAP7_75t_{_flavour(flavour)}"
    if "_ASAP7_75t_" not in cell:
        return cell + suffix
    if not cell.endswith(suffix):
        raise KitError(f"cell {cell} does not belong to flavour {flavour}")
    return cell


# Liberty text

_CELL_LINE = re.compile(r"^[ \t]*cell[ \t]*\(")
_CELL_START = re.compile(r"\n[ \t]*cell[ \t]*\([ \t]*\"?([^\"\s)]+)\"?[ \t]*\)")
_LIBERTY_TOKEN = re.compile(r"/\*.*?\*/|\"(?:\\.|[^\"\\])*\"|[{};]|[A-Za-z_][\w.]*", re.S)
_BRACE_TOKEN = re.compile(r"/\*.*?\*/|\"(?:\\.|[^\"\\])*\"|[{}]", re.S)


_COMMENT_OR_STRING = re.compile(r"\"(?:\\.|[^\"\\])*\"|/\*.*?\*/|//[^\n]*", re.S)


def blank_comments(text: str) -> str:
    """The text with every /* */ and // comment turned to spaces, keeping each character's place and the
    line breaks, so that a brace or a group in a comment does not count. A // inside a string stays."""
    return _COMMENT_OR_STRING.sub(
        lambda found: found[0] if found[0].startswith('"') else re.sub(r"[^\n]", " ", found[0]), text)


def _open_text(path: Path):
    if path.suffix == ".gz":
        return gzip.open(path, "rt", encoding="utf-8", errors="replace")
    return open(path, encoding="utf-8", errors="replace")


def _file_key(path) -> tuple[str, int, int]:
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    return str(path), status.st_mtime_ns, status.st_size


def _parse(text: str, what: str):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"liberty-parser cannot read {what}: {error}") from None


@functools.lru_cache(maxsize=64)
def _header(path: str, mtime: int, size: int):
    # Cut the header at the first cell, because the parser is slow on whole files
    lines = []
    try:
        with _open_text(Path(path)) as stream:
            for line in stream:
                if _CELL_LINE.match(line):
                    break
                lines.append(line)
            else:
                raise KitError(f"{Path(path).name} holds no cell group")
    except (OSError, EOFError, zlib.error) as error:
        raise KitError(f"cannot read {path}: {error}") from None
    text = "".join(lines) + "}\n"
    group = _parse(text, f"the header of {Path(path).name}")
    if group.group_name != "library" or not group.args:
        raise KitError(f"{Path(path).name} does not open with a library group")
    return text, group


def _library_header(path: Path):
    return _header(*_file_key(path))


@functools.lru_cache(maxsize=4)
def _library_text(path: str, mtime: int, size: int) -> tuple[str, dict[str, list[int]]]:
    try:
        with _open_text(Path(path)) as stream:
            text = stream.read()
    except (OSError, EOFError, zlib.error) as error:
        raise KitError(f"cannot read {path}: {error}") from None
    index = {}
    for match in _CELL_START.finditer(text):
        index.setdefault(match.group(1), []).append(match.start() + 1)
    return text, index


def _group_end(text: str, start: int, what: str) -> int:
    depth = 0
    for match in _BRACE_TOKEN.finditer(text, start):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise KitError(f"{what} is not closed")


def _top_level_order(text: str) -> list[tuple[str, bool]]:
    # List the library-level statements as (name, is_group), because the parser keeps
    # attributes and groups apart and loses their order
    order = []
    depth = -1
    name = None
    for match in _LIBERTY_TOKEN.finditer(text):
        token = match.group()
        if token.startswith("/*") or token.startswith('"'):
            continue
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0 and name is not None:
                order.append((name, True))
                name = None
            elif depth < 0:
                break
        elif token == ";":
            if depth == 0 and name is not None:
                order.append((name, False))
                name = None
        elif depth == 0 and name is None:
            name = token
    return order


def _format_item(item, indent: str) -> list[str]:
    if isinstance(item, Group):
        args = ", ".join(str(arg) for arg in item.args)
        lines = [f"{indent}{item.group_name} ({args}) {{"]
        for attribute in item.attributes:
            lines.extend(_format_item(attribute, indent + "  "))
        for group in item.groups:
            lines.extend(_format_item(group, indent + "  "))
        lines.append(f"{indent}}}")
        return lines
    if isinstance(item.value, list) and item.name == "values" and len(item.value) > 1:
        rows = f", \\\n{indent}  ".join(str(arg) for arg in item.value)
        return [f"{indent}{item.name} ( \\", f"{indent}  {rows} \\", f"{indent});"]
    if isinstance(item.value, list):
        args = ", ".join(str(arg) for arg in item.value)
        return [f"{indent}{item.name} ({args});"]
    return [f"{indent}{item.name} : {item.value};"]


def _header_text(text: str, library) -> str:
    # Keep the template that the driver waveforms name, and no table template of the cells
    waveform_templates = {str(group.args[0]) for group in library.get_groups(WAVEFORM_GROUP) if group.args}
    attributes: dict[str, list] = {}
    groups: dict[str, list] = {}
    for attribute in library.attributes:
        attributes.setdefault(attribute.name, []).append(attribute)
    for group in library.groups:
        groups.setdefault(group.group_name, []).append(group)

    lines = []
    for name, is_group in _top_level_order(text):
        pool = groups if is_group else attributes
        if name == "define" and not is_group:
            continue
        if not pool.get(name):
            raise KitError(f"library-level {name} of {library.args[0]} does not match the parsed header")
        item = pool[name].pop(0)
        if is_group:
            keep = name in HEADER_GROUPS or (name == "lu_table_template" and item.args
                                             and str(item.args[0]) in waveform_templates)
        elif isinstance(item.value, list):
            keep = name in HEADER_COMPLEX_ATTRIBUTES
        else:
            keep = name not in HEADER_SKIPPED_ATTRIBUTES
        if keep:
            lines.extend(_format_item(item, "  "))
    return "\n".join(lines) + "\n"


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return tuple(_plain(item) for item in value)
    if isinstance(value, (int, float)):
        return float(value)
    return str(value)


def _single_attribute(group, name: str, where: str):
    values = group.get_attributes(name)
    if not values:
        raise KitError(f"{name} is missing from {where}")
    if len(values) > 1:
        raise KitError(f"{name} is given {len(values)} times in {where}")
    return _plain(values[0])


def _number(value, name: str, where: str) -> float:
    if not isinstance(value, float):
        raise KitError(f"{name} in {where} is {value!r}, not a number")
    return value


def _scale(text, units: dict[str, float], name: str, where: str) -> float:
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([A-Za-z]+)\s*", str(text))
    if not match or match.group(2) not in units:
        raise KitError(f"{name} {text!r} in {where} is not supported (known: {', '.join(units)})")
    return float(match.group(1)) * units[match.group(2)]


@dataclass(frozen=True)
class DriverWaveform:
    """A normalized driver waveform: the time at each share of the swing travelled, per input slew."""
    name: str
    slews: tuple[float, ...]
    shares: tuple[float, ...]
    times: tuple[tuple[float, ...], ...]

    def at(self, slew: float) -> tuple[float, ...]:
        """Times at every share for one slew, linear in the slew index and extrapolated past either end."""
        upper = next((index for index in range(1, len(self.slews)) if slew <= self.slews[index]),
                     len(self.slews) - 1)
        lower = upper - 1
        weight = (slew - self.slews[lower]) / (self.slews[upper] - self.slews[lower])
        times = tuple(first + weight * (second - first)
                      for first, second in zip(self.times[lower], self.times[upper]))
        if times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise KitError(f"driver waveform {self.name} does not rise in time at slew {slew:g}")
        return times


def _increasing(values) -> bool:
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def _waveform(group, templates, where: str) -> tuple[str | None, DriverWaveform]:
    names = group.get_attributes("driver_waveform_name")
    if len(names) > 1:
        raise KitError(f"{WAVEFORM_GROUP} of {where} gives {len(names)} driver_waveform_name attributes")
    name = str(_plain(names[0])) if names else None
    label = f"{WAVEFORM_GROUP} {name or '(default)'} of {where}"
    template = templates.get(str(group.args[0])) if group.args else None
    if template is None:
        raise KitError(f"{label} names no lu_table_template of the file")
    variables = tuple(str(_single_attribute(template, f"variable_{n}", label)) for n in (1, 2))
    if variables != WAVEFORM_VARIABLES:
        raise KitError(f"{label}: template variables {variables} are not {WAVEFORM_VARIABLES}")
    slews = _axis(group, template, "index_1", label)
    shares = _axis(group, template, "index_2", label)
    if len(slews) < 2 or slews[0] <= 0 or not _increasing(slews):
        raise KitError(f"{label}: index_1 {slews} is not two or more increasing slews")
    if len(shares) < 2 or shares[0] != 0 or shares[-1] != 1 or not _increasing(shares):
        raise KitError(f"{label}: index_2 {shares} does not run from 0 to 1")
    rows = []
    for values in group.get_attributes("values"):
        for entry in values if isinstance(values, list) else [values]:
            try:
                rows.append(tuple(float(item) for item in str(_plain(entry)).split(",")))
            except ValueError:
                raise KitError(f"{label}: values row {_plain(entry)!r} is not numbers") from None
    if len(rows) != len(slews) or any(len(row) != len(shares) for row in rows):
        raise KitError(f"{label}: values are not {len(slews)} rows of {len(shares)}")
    for slew, row in zip(slews, rows):
        if row[0] < 0 or not _increasing(row):
            raise KitError(f"{label}: the row of slew {slew:g} does not run forward in time")
    return name, DriverWaveform(name or "", slews, shares, tuple(rows))


def driver_waveforms(library, where: str) -> dict:
    """Every normalized driver waveform of a library header, by name (None for an unnamed default)."""
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    found = {}
    for group in library.get_groups(WAVEFORM_GROUP):
        name, waveform = _waveform(group, templates, where)
        if name in found:
            raise KitError(f"{WAVEFORM_GROUP} {name or '(default)'} is given twice in {where}")
        found[name] = waveform
    for edge in WAVEFORM_EDGES:
        names = edge_names(found, edge)
        if len(names) != 1:
            raise KitError(f"{where} declares {len(names)} {WAVEFORM_GROUP} groups named *:{edge}, not one")
    return found


def edge_names(waveforms, edge):
    return [name for name in waveforms if name and name.endswith(f":{edge}")]


@dataclass(frozen=True)
class HeaderFacts:
    library_name: str
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    time_scale: float
    cap_scale: float
    resistance_scale: float
    voltage_scale: float
    current_scale: float
    leakage_power_scale: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    voltage_map: tuple[tuple[str, float], ...]
    operating_conditions: str
    operating_point: tuple[float, float, float]
    driver_waveform_rise: DriverWaveform
    driver_waveform_fall: DriverWaveform
    header_text: str = field(repr=False)

    # Fraction of the supply at which a pin of the given edge crosses for delay.
    # Without a side, input and output must share the threshold.
    def delay_threshold(self, edge: str, side: str | None = None) -> float:
        edge = _edge(edge)
        levels = {
            "input": getattr(self, f"input_threshold_pct_{edge}") / 100.0,
            "output": getattr(self, f"output_threshold_pct_{edge}") / 100.0,
        }
        if side is None:
            if levels["input"] != levels["output"]:
                raise KitError(f"input and output {edge} thresholds of {self.library_name} differ (pass side)")
            return levels["input"]
        if side not in levels:
            raise KitError(f"unknown side {side!r} (known: input, output)")
        return levels[side]

    # Lower and upper supply fractions of a slew on the given edge, for every pin.
    # Table slews are the lower-to-upper crossing time scaled by slew_derate.
    def slew_thresholds(self, edge: str) -> tuple[float, float]:
        edge = _edge(edge)
        lower = getattr(self, f"slew_lower_threshold_pct_{edge}") / 100.0
        upper = getattr(self, f"slew_upper_threshold_pct_{edge}") / 100.0
        return lower, upper


def _edge(edge: str) -> str:
    if edge not in ("rise", "fall"):
        raise KitError(f"unknown edge {edge!r} (known: rise, fall)")
    return edge


def header_facts(flow_home, flavour, corner) -> HeaderFacts:
    files = library_files(flow_home, flavour, corner)
    headers = {kind: _library_header(path) for kind, path in files.items()}

    # Check agreement with INVBUF
    problems = []
    values = {}
    for name in AGREED_ATTRIBUTES:
        found = {kind: group.get_attributes(name) for kind, (_, group) in headers.items()}
        missing = [files[kind].name for kind in KINDS if not found[kind]]
        repeated = [files[kind].name for kind in KINDS if len(found[kind]) > 1]
        if missing:
            problems.append(f"{name} is missing from {', '.join(missing)}")
        if repeated:
            problems.append(f"{name} is given more than once in {', '.join(repeated)}")
        if missing or repeated:
            continue
        reference = _plain(found["INVBUF"][0])
        for kind in KINDS:
            value = _plain(found[kind][0])
            if value != reference:
                problems.append(
                    f"{name} differs: {files['INVBUF'].name} gives {found['INVBUF'][0]},"
                    f" {files[kind].name} gives {found[kind][0]}"
                )
        values[name] = reference

    # Check the driver waveforms against INVBUF, row by row
    waveforms = {kind: driver_waveforms(group, files[kind].name) for kind, (_, group) in headers.items()}
    for kind in KINDS:
        for name in sorted(set(waveforms["INVBUF"]) | set(waveforms[kind]), key=str):
            if waveforms[kind].get(name) != waveforms["INVBUF"].get(name):
                problems.append(f"{WAVEFORM_GROUP} {name or '(default)'} differs: {files['INVBUF'].name} and "
                                f"{files[kind].name} do not give the same rows")
    if problems:
        raise KitError("libraries disagree:\n  " + "\n  ".join(problems))

    text, library = headers["INVBUF"]
    where = files["INVBUF"].name
    rise, fall = (waveforms["INVBUF"][edge_names(waveforms["INVBUF"], edge)[0]] for edge in WAVEFORM_EDGES)

    # Read units
    capacitance = values["capacitive_load_unit"]
    if len(capacitance) != 2 or not isinstance(capacitance[0], float):
        raise KitError(f"capacitive_load_unit {capacitance} in {where} is not (number, unit)")
    if str(capacitance[1]).lower() not in CAP_UNITS:
        raise KitError(f"capacitive_load_unit {capacitance} in {where} is not supported (known: ff, pf)")
    cap_scale = capacitance[0] * CAP_UNITS[str(capacitance[1]).lower()]

    # Read supply and operating conditions
    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2:
            raise KitError(f"voltage_map {entry} in {where} is not (name, value)")
        voltage_map.append((str(_plain(entry[0])), _number(_plain(entry[1]), "voltage_map", where)))

    conditions = library.get_groups("operating_conditions")
    defaults = library.get_attributes("default_operating_conditions")
    if defaults:
        chosen = [group for group in conditions if group.args and str(group.args[0]) == str(defaults[0])]
        if len(chosen) != 1:
            raise KitError(f"default_operating_conditions {defaults[0]} of {where} names no single operating_conditions group")
    elif len(conditions) == 1:
        chosen = conditions
    else:
        raise KitError(f"{where} gives {len(conditions)} operating_conditions groups and no default")
    operating = chosen[0]
    if not operating.args or not str(operating.args[0]).strip('"'):
        raise KitError(f"the operating_conditions group of {where} has no name")
    operating_point = tuple(
        _number(_single_attribute(operating, key, f"operating_conditions of {where}"), key, where)
        for key in ("process", "temperature", "voltage")
    )

    thresholds = {name: _number(values[name], name, where) for name in MEASUREMENT_ATTRIBUTES}
    return HeaderFacts(
        library_name=str(library.args[0]),
        time_unit=values["time_unit"],
        capacitive_load_unit=(capacitance[0], str(capacitance[1])),
        voltage_unit=values["voltage_unit"],
        current_unit=values["current_unit"],
        pulling_resistance_unit=values["pulling_resistance_unit"],
        leakage_power_unit=values["leakage_power_unit"],
        time_scale=_scale(values["time_unit"], TIME_UNITS, "time_unit", where),
        cap_scale=cap_scale,
        resistance_scale=_scale(values["pulling_resistance_unit"], RESISTANCE_UNITS, "pulling_resistance_unit", where),
        voltage_scale=_scale(values["voltage_unit"], VOLTAGE_UNITS, "voltage_unit", where),
        current_scale=_scale(values["current_unit"], CURRENT_UNITS, "current_unit", where),
        leakage_power_scale=_scale(values["leakage_power_unit"], POWER_UNITS, "leakage_power_unit", where),
        input_threshold_pct_rise=thresholds["input_threshold_pct_rise"],
        input_threshold_pct_fall=thresholds["input_threshold_pct_fall"],
        output_threshold_pct_rise=thresholds["output_threshold_pct_rise"],
        output_threshold_pct_fall=thresholds["output_threshold_pct_fall"],
        slew_lower_threshold_pct_rise=thresholds["slew_lower_threshold_pct_rise"],
        slew_lower_threshold_pct_fall=thresholds["slew_lower_threshold_pct_fall"],
        slew_upper_threshold_pct_rise=thresholds["slew_upper_threshold_pct_rise"],
        slew_upper_threshold_pct_fall=thresholds["slew_upper_threshold_pct_fall"],
        slew_derate=thresholds["slew_derate_from_library"],
        nom_voltage=thresholds["nom_voltage"],
        nom_temperature=thresholds["nom_temperature"],
        nom_process=thresholds["nom_process"],
        voltage_map=tuple(voltage_map),
        operating_conditions=str(operating.args[0]),
        operating_point=operating_point,
        driver_waveform_rise=rise,
        driver_waveform_fall=fall,
        header_text=_header_text(text, library),
    )


# Cell tables

def _find_cell(files: dict[str, Path], cell: str) -> tuple[Path, str]:
    hits = []
    for kind in KINDS:
        text, index = _library_text(*_file_key(files[kind]))
        if len(index.get(cell, [])) > 1:
            raise KitError(f"cell {cell} is defined {len(index[cell])} times in {files[kind].name}")
        if cell in index:
            hits.append((files[kind], text, index[cell][0]))
    if not hits:
        names = ", ".join(path.name for path in files.values())
        raise KitError(f"cell {cell} is in none of {names}")
    if len(hits) > 1:
        raise KitError(f"cell {cell} is in {len(hits)} libraries: {', '.join(hit[0].name for hit in hits)}")
    path, text, start = hits[0]
    end = _group_end(text, start, f"cell {cell} in {path.name}")
    return path, text[start:end]


def shipped_file(flow_home, flavour, corner, cell) -> Path:
    """The shipped library file of the flavour and corner that holds the cell."""
    return _find_cell(library_files(flow_home, flavour, corner), cell_name(cell, flavour))[0]


def _axis(table, template, key: str, where: str) -> tuple[float, ...]:
    values = table.get_attributes(key)
    if not values and template is not None:
        values = template.get_attributes(key)
    if len(values) != 1:
        raise KitError(f"{where} has no single {key}")
    entries = values[0] if isinstance(values[0], list) else [values[0]]
    axis = []
    for entry in entries:
        for item in str(_plain(entry)).split(","):
            try:
                axis.append(float(item))
            except ValueError:
                raise KitError(f"{key} of {where} holds {item.strip()!r}, not a number") from None
    return tuple(axis)


def _delay_tables(group, place: str = ""):
    for child in group.groups:
        label = f"{child.group_name} ({', '.join(str(arg) for arg in child.args)})"
        if child.group_name == "timing":
            label = "timing"
            for key, word in (("related_pin", "from"), ("when", "when")):
                for value in child.get_attributes(key):
                    label += f" {word} {_plain(value)}"
        if child.group_name in DELAY_TABLES:
            yield f"{place}{label}", child
        else:
            yield from _delay_tables(child, f"{place}{label} ")


def cell_grid(flow_home, flavour, corner, cell) -> tuple[list[float], list[float]]:
    cell = cell_name(cell, flavour)
    files = library_files(flow_home, flavour, corner)
    slews, loads = _cell_grid(cell, tuple((kind, _file_key(files[kind])) for kind in KINDS))
    return list(slews), list(loads)


# Keep each cell's axes per library file version, because the parser takes a fifth of a second a cell
# and the path runner asks for the same cells hundreds of times
@functools.lru_cache(maxsize=256)
def _cell_grid(cell, keys) -> tuple[tuple[float, ...], tuple[float, ...]]:
    path, text = _find_cell({kind: Path(key[0]) for kind, key in keys}, cell)
    group = _parse(text, f"cell {cell} in {path.name}")
    _, library = _library_header(path)
    templates = {str(template.args[0]): template for template in library.get_groups("lu_table_template") if template.args}

    # Collect the axes of every delay and transition table
    axes = []
    for place, table in _delay_tables(group):
        where = f"{place} of {cell} in {path.name}"
        template = templates.get(str(table.args[0])) if table.args else None
        axes.append((where, _axis(table, template, "index_1", where), _axis(table, template, "index_2", where)))
    if not axes:
        raise KitError(f"cell {cell} in {path.name} has no delay tables")

    first, slews, loads = axes[0]
    for where, other_slews, other_loads in axes[1:]:
        if (other_slews, other_loads) != (slews, loads):
            raise KitError(f"{where} has axes {other_slews} and {other_loads}, but {first} has {slews} and {loads}")
    return slews, loads


# Design rules

_PIN_OPEN = re.compile(r'\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
_PIN_ATTRIBUTE = re.compile(r'\s*(direction|max_transition)\s*:\s*"?([^";\s]+)"?\s*;')


@functools.lru_cache(maxsize=16)
def _input_transitions(path: str, mtime: int, size: int) -> dict[str, list[str]]:
    """The max_transition of every input pin of a library file, by its text: value -> pins, with the
    pins that give none under ''."""
    text = blank_comments(_library_text(path, mtime, size)[0])
    found = {}
    depth, cell, pin = 0, "", None
    for line in text.split("\n"):
        if "{" in line or "}" in line:
            opened = _PIN_OPEN.match(line)
            named = _CELL_START.match("\n" + line)
            if named:
                cell = named.group(1)
            if opened and pin is None:
                pin = {"name": f"{cell}/{opened.group(1)}", "depth": depth, "direction": "", "value": None}
            depth += line.count("{") - line.count("}")
            if pin is not None and depth <= pin["depth"]:
                if pin["direction"] == "input":
                    found.setdefault(pin["value"] or "", []).append(pin["name"])
                pin = None
            continue
        if pin is not None and depth == pin["depth"] + 1:
            attribute = _PIN_ATTRIBUTE.match(line)
            if attribute:
                pin["direction" if attribute.group(1) == "direction" else "value"] = attribute.group(2)
    return found


def max_transition(flow_home, flavour, corner) -> float:
    """The max_transition of the input pins of the flavour and corner, in library time units.

    Every input pin that gives one in the AO, OA, SIMPLE and INVBUF files must give the same value.
    """
    files = library_files(flow_home, flavour, corner)
    values = {}
    for kind in KINDS:
        found = _input_transitions(*_file_key(files[kind]))
        if "" in found:
            raise KitError(f"{files[kind].name} gives no max_transition on input pin {found[''][0]}"
                           + (f" and {len(found['']) - 1} more" if len(found[""]) > 1 else ""))
        if not found:
            raise KitError(f"{files[kind].name} has no input pin")
        if len(found) > 1:
            listed = ", ".join(f"{value} ({pins[0]} and {len(pins) - 1} more)" for value, pins in sorted(found.items()))
            raise KitError(f"max_transition differs among the input pins of {files[kind].name}: {listed}")
        values[kind] = next(iter(found))
    reference = values["INVBUF"]
    differing = [f"{files[kind].name} gives {values[kind]}" for kind in KINDS if values[kind] != reference]
    if differing:
        raise KitError(f"max_transition differs: {files['INVBUF'].name} gives {reference}, " + ", ".join(differing))
    try:
        return float(reference)
    except ValueError:
        raise KitError(f"max_transition in {files['INVBUF'].name} is {reference!r}, not a number") from None


def max_capacitance(flow_home, flavour, corner, cell) -> dict[str, float]:
    """Each output pin's max_capacitance of the cell, in library capacitance units."""
    found = _pin_numbers(flow_home, flavour, corner, cell, "output", "max_capacitance")
    if not found:
        raise KitError(f"cell {cell} of {flavour} at {corner} has no output pin")
    return found


def input_capacitance(flow_home, flavour, corner, cell) -> dict[str, float]:
    """Each input pin's capacitance in the shipped cell, in library capacitance units."""
    return _pin_numbers(flow_home, flavour, corner, cell, "input", "capacitance")


def _pin_numbers(flow_home, flavour, corner, cell, direction, name) -> dict[str, float]:
    cell = cell_name(cell, flavour)
    files = library_files(flow_home, flavour, corner)
    return dict(_pin_attribute(cell, tuple((kind, _file_key(files[kind])) for kind in KINDS), direction, name))


@functools.lru_cache(maxsize=512)
def _pin_attribute(cell, keys, direction, name) -> tuple[tuple[str, float], ...]:
    """The number that every pin of the direction gives for the attribute, by pin."""
    path, text = _find_cell({kind: Path(key[0]) for kind, key in keys}, cell)
    group = _parse(text, f"cell {cell} in {path.name}")
    found = []
    for pin in group.get_groups("pin"):
        where = f"pin {_plain(pin.args[0]) if pin.args else '(no name)'} of {cell} in {path.name}"
        if [str(_plain(value)) for value in pin.get_attributes("direction")] == [direction]:
            value = _single_attribute(pin, name, where)
            found.append((str(_plain(pin.args[0])), _number(value, name, where)))
    return tuple(sorted(found))


# Layout

@functools.lru_cache(maxsize=8)
def _lef_sizes(path: str, mtime: int, size: int) -> dict[str, tuple[float, float]]:
    sizes = {}
    macro = None
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and words[:1] == ["END"] and words[1:2] == [macro]:
                macro = None
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                try:
                    sizes[macro] = (float(words[1]), float(words[3].rstrip(";")))
                except ValueError:
                    raise KitError(f"SIZE of {macro} in {path} cannot be read: {line.strip()}") from None
    return sizes


def cell_area(flow_home, flavour, cell) -> float:
    cell = cell_name(cell, flavour)
    path = lef_file(flow_home, flavour)
    sizes = _lef_sizes(*_file_key(path))
    if cell not in sizes:
        raise KitError(f"cell {cell} has no MACRO with a SIZE in {path.name}")
    width, height = sizes[cell]
    return round(width * height, 6)


# Netlists

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    l: str
    nfin: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]


_MOS_MODEL = re.compile(r"[np]mos_\w+", re.I)


def _statements(text: str, path) -> list[tuple[int, str]]:
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise KitError(f"{path}:{number}: continuation line with nothing to continue: {line}")
            start, previous = statements[-1]
            statements[-1] = (start, f"{previous} {line[1:].strip()}")
            continue
        statements.append((number, line))
    return statements


def _device(number: int, line: str, path, cell: str) -> Device:
    where = f"{path}:{number}"
    words = line.split()
    if words[0][:1] not in ("M", "m"):
        raise KitError(f"{where}: {cell} holds {words[0]}, which is not an M device")
    if len(words) < 6:
        raise KitError(f"{where}: cannot parse device line of {cell}: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    if not _MOS_MODEL.fullmatch(model):
        raise KitError(f"{where}: {name} of {cell} uses model {model}, not an nmos_* or pmos_* model")

    # Read parameters, allowing spaces around the equals sign
    parameters = {}
    rest = re.sub(r"\s*=\s*", "=", " ".join(words[6:]))
    for word in rest.split():
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise KitError(f"{where}: cannot parse parameter {word!r} of {name} in {cell}")
        parameters[key.lower()] = value
    for key in ("l", "nfin"):
        if key not in parameters:
            raise KitError(f"{where}: {name} of {cell} has no {key}")
    try:
        fins = float(parameters["nfin"])
    except ValueError:
        fins = 0.0
    if fins <= 0 or not fins.is_integer():
        raise KitError(f"{where}: nfin of {name} in {cell} is {parameters['nfin']}, not a positive whole number")
    return Device(name, drain, gate, source, bulk, model, parameters["l"], int(fins))


def _subckt(text: str, path, cell: str) -> Subckt:
    statements = _statements(text, path)
    starts = [
        index for index, (_, line) in enumerate(statements)
        if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]
    ]
    if not starts:
        raise KitError(f"cell {cell} is not defined in {path}")
    if len(starts) > 1:
        raise KitError(f"cell {cell} is defined {len(starts)} times in {path}")

    number, line = statements[starts[0]]
    ports = line.split()[2:]
    if not ports or any("=" in port for port in ports):
        raise KitError(f"{path}:{number}: cannot parse the port list of {cell}: {line}")
    devices = []
    for number, line in statements[starts[0] + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            if len(line.split()) > 2:
                raise KitError(f"{path}:{number}: cannot parse the end of {cell}: {line}")
            return Subckt(cell, ports, devices)
        if keyword.startswith("."):
            raise KitError(f"{path}:{number}: {line.split()[0]} inside {cell}")
        devices.append(_device(number, line, path, cell))
    raise KitError(f"cell {cell} in {path} has no .ENDS")


def _read_cdl(cdl_path) -> str:
    path = Path(cdl_path)
    if not path.is_file():
        raise KitError(f"CDL netlist {path} does not exist")
    return path.read_text(encoding="utf-8", errors="replace")


def read_subckt(cdl_path, cell) -> Subckt:
    return _subckt(_read_cdl(cdl_path), cdl_path, cell)


def ngspice_subckt(subckt: Subckt) -> str:
    # Prefix N and drop w, because OSDI devices are N instances and BSIM-CMG sizes by nfin
    lines = [f".SUBCKT {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        nodes = f"{device.drain} {device.gate} {device.source} {device.bulk}"
        lines.append(f"N{device.name} {nodes} {device.model} l={device.l} nfin={device.nfin}")
    lines.append(f".ENDS {subckt.name}")
    return "\n".join(lines) + "\n"


def write_netlist(pdk_root, flavour, cells, out_path) -> Path:
    path = cdl_file(pdk_root, flavour)
    text = _read_cdl(path)
    blocks = [ngspice_subckt(_subckt(text, path, cell_name(cell, flavour))) for cell in cells]
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    title = f"* ASAP7 {FLAVOURS[flavour]} cells from {path.name} for ngspice with BSIM-CMG\n\n"
    out_path.write_text(title + "\n".join(blocks), encoding="utf-8")
    return out_path


def pin_directions(subckt: Subckt) -> dict[str, str]:
    directions = {}
    for port in subckt.ports:
        if port in SUPPLY_PORTS:
            directions[port] = "supply"
        elif any(port in (device.drain, device.source) for device in subckt.devices):
            directions[port] = "output"
        elif any(port == device.gate for device in subckt.devices):
            directions[port] = "input"
        else:
            raise KitError(f"port {port} of {subckt.name} reaches no drain, source or gate")
    return directions
