# Mapping tests for the small design

import importlib.util
import os
import re
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAP_SCRIPT = ROOT / "synth" / "map.sh"
PROVE_SCRIPT = ROOT / "synth" / "prove.sh"
LIBRARY_ROOT = ROOT / "build" / "lib"
SYNTH_ROOT = ROOT / "build" / "synth"
VERILOG_ROOT = ROOT / "build" / "verilog"
NETLIST_NAME = "small_mapped.v"
LOG_NAME = "yosys.log"
MAPPING_SUFFIX = "_abc.lib"
TIED_SUFFIX = "_TIED"
TIED_INSTANCE_PREFIX = "tied_nand_"
TIME_LIMIT = 20
PROOF_LOG_NAME = "prove.log"
PROOF_TIME_LIMIT = 60
PROOF_SUCCESS = "SAT proof finished - no model found: SUCCESS!"
PROOF_FAILURE = "SAT proof finished - model found: FAIL!"

# Print this ABC warning but do not count it, because scorr gives it for any design without registers
IGNORED_WARNINGS = (re.compile(r"ABC: Warning: The network is combinational"),)
WARNING_TOPICS = ("liberty", "abc", "map")

# Explain the ABC failures that a cell set alone can cause
ABC_HINTS = (
    (
        re.compile(r"Nf_ManCutMatch|Could not match"),
        "ABC found no cell for a two-input node, because the library has no two-input "
        "AND, NAND, OR or NOR cell and no OAI21 cell to tie as a NAND",
    ),
    (
        re.compile(r"ABC failed with status B"),
        "ABC crashed, as it does when the library lacks an inverter or a buffer",
    ),
)

INSTANCE_PATTERN = re.compile(r"^\s*\\?(\S+)\s+\\?\S+\s*\(\s*$", re.MULTILINE)
INSTANCE_BLOCK_PATTERN = re.compile(r"^\s*\\?(\S+)\s+\\?(\S+)\s*\(\s*\n(.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION_PATTERN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
ABC_RESULT_PATTERN = re.compile(r"^ABC RESULTS:\s+(\S+) cells:\s+(\d+)\s*$", re.MULTILINE)
CELL_PATTERN = re.compile(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)')
STAT_CELLS_PATTERN = re.compile(r"^\s*(\d+)\s+(?:[\d.]+\s+)?cells\s*$", re.MULTILINE)
WARNING_PATTERN = re.compile(r"(?<![\w/.-])warnings?\b", re.IGNORECASE)
MODULE_READ_PATTERN = re.compile(r"^Generating RTLIL representation for module `\\(\S+)'", re.MULTILINE)

MADE_UP_CELLS = {
    "INVx1_ASAP7_75t_R": (["A"], {"Y": "!A"}, 0.044),
    "BUFx8_ASAP7_75t_R": (["A"], {"Y": "A"}, 0.117),
    "OAI21xp5_ASAP7_75t_R": (["A1", "A2", "B"], {"Y": "(!A1 * !A2) + (!B)"}, 0.058),
    "NAND2xp33_ASAP7_75t_R": (["A", "B"], {"Y": "!(A B)"}, 0.044),
    "NOR2xp33_ASAP7_75t_R": (["A", "B"], {"Y": "!(A + B)"}, 0.044),
    "AOI21xp5_ASAP7_75t_R": (["A1", "A2", "B"], {"Y": "!((A1 * A2) + B)"}, 0.058),
}
FULL_ADDER = {"FAx1_ASAP7_75t_R": (["A", "B", "CI"], {"CON": "!((A * B) + (A * CI) + (B * CI))", "SN": "!(A ^ B ^ CI)"},
                                   0.131)}


@dataclass
class MapResult:
    library: Path
    out_dir: Path
    returncode: int | None
    output: str
    log: str
    netlist: str | None
    seconds: float

    @property
    def mapping_library(self):
        return self.out_dir / (self.library.stem + MAPPING_SUFFIX)


@dataclass
class ProofResult:
    netlist: Path
    returncode: int | None
    output: str
    log: str
    seconds: float


# The cells that the mapping needs of a library: an inverter, and OAI21xp5 to tie as a NAND
MAPPING_KINDS = ("INVx1", "OAI21xp5")
LIBRARY_NAME = re.compile(r"zupathcheck_asap7_(R|L|SL)_(tt|ff|ss)(_linear)?\.lib")


def build_cells():
    """The cells that the build characterises: make test passes them, and the whole library otherwise."""
    sys.path.insert(0, str(ROOT))
    from zupathcheck import characterise

    return os.environ.get("BUILD_CELLS", "").split() or characterise.whole_library()


def outside_cells(library):
    """The cells that the mapping needs of this library and the build does not characterise."""
    match = LIBRARY_NAME.fullmatch(library.name)
    assert match, f"{library.name} is not a zupathcheck library name"
    scope = build_cells()
    return [f"{kind}_ASAP7_75t_{match.group(1)}" for kind in MAPPING_KINDS
            if f"{kind}_ASAP7_75t_{match.group(1)}" not in scope]


def all_libraries():
    return sorted(LIBRARY_ROOT.glob("*/*.lib"))


def built_libraries():
    """Every library under build/lib, NLDM and linear, that holds the cells the mapping needs, leaving out
    those of a flavour whose cells this build does not characterise (the CI sample's L and SL)."""
    return [path for path in all_libraries() if not outside_cells(path)]


def map_design(library, out_dir, time_limit=TIME_LIMIT):
    """Run synth/map.sh for one library and collect what it left in out_dir."""
    library = Path(library).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist_path = out_dir / NETLIST_NAME
    log_path = out_dir / LOG_NAME

    # Remove results of an earlier run so that a failed run cannot pass on them
    netlist_path.unlink(missing_ok=True)
    log_path.unlink(missing_ok=True)

    returncode, output, seconds = run_script([MAP_SCRIPT, library, out_dir], time_limit)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    netlist = netlist_path.read_text(errors="replace") if netlist_path.exists() else None
    return MapResult(library, out_dir, returncode, output, log, netlist, seconds)


def run_script(command, time_limit):
    """Run a shell script and return its status (None after a time-out), output and run time."""
    start = time.monotonic()
    process = subprocess.Popen(
        ["sh", *(str(part) for part in command)],
        stdin=subprocess.DEVNULL,
        env={**os.environ, "PYTHON": sys.executable},
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        start_new_session=True,
    )
    try:
        output, _ = process.communicate(timeout=time_limit)
        returncode = process.returncode
    except subprocess.TimeoutExpired:
        # Stop the whole group, because yosys-abc outlives its parent
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        output += f"\nstopped after {time_limit} s\n"
        returncode = None
    return returncode, output, time.monotonic() - start


def prove_design(netlist, verilog_dir, out_dir, time_limit=PROOF_TIME_LIMIT):
    """Run synth/prove.sh on one mapped netlist and collect its log."""
    netlist = Path(netlist).resolve()
    out_dir = Path(out_dir).resolve()
    log_path = out_dir / PROOF_LOG_NAME
    log_path.unlink(missing_ok=True)

    returncode, output, seconds = run_script([PROVE_SCRIPT, netlist, Path(verilog_dir).resolve(), out_dir], time_limit)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    return ProofResult(netlist, returncode, output, log, seconds)


def library_cells(text):
    """Return the cell names defined in Liberty text."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return set(CELL_PATTERN.findall(text))


def netlist_cells(text):
    """Return the type of every instance in a netlist from write_verilog."""
    return INSTANCE_PATTERN.findall(text)


def netlist_instances(text):
    """Return (type, name, connections) of every instance in a netlist from write_verilog."""
    return [
        (cell, name, dict(CONNECTION_PATTERN.findall(body)))
        for cell, name, body in INSTANCE_BLOCK_PATTERN.findall(text)
    ]


def library_warnings(log, libraries, cells):
    """Split the warnings that concern the libraries into counted and ignored lines."""
    names = {*cells}
    for library in libraries:
        names |= {library.name, str(library)}
    counted = []
    ignored = []
    for line in dict.fromkeys(log.splitlines()):
        if not WARNING_PATTERN.search(line):
            continue
        lowered = line.lower()
        if not (any(name in line for name in names) or any(topic in lowered for topic in WARNING_TOPICS)):
            continue
        if any(pattern.search(line) for pattern in IGNORED_WARNINGS):
            ignored.append(line.strip())
        else:
            counted.append(line.strip())
    return counted, ignored


def check_mapping(result, library):
    """Return the problems found in one mapping run, an empty list when it is clean."""
    library = Path(library)
    problems = []

    # Check the yosys run
    if result.returncode is None:
        problems.append(f"yosys did not finish within {TIME_LIMIT} s")
    elif result.returncode != 0:
        problems.append(f"yosys exited with status {result.returncode}")
    if result.returncode != 0:
        errors = [
            line.strip()
            for line in dict.fromkeys((result.log + "\n" + result.output).splitlines())
            if re.search(r"ERROR|Error:|Assertion|cmd error", line)
        ]
        problems.extend(errors)
        for pattern, hint in ABC_HINTS:
            if any(pattern.search(line) for line in errors):
                problems.append(hint)

    # Read the library cells
    try:
        cells = library_cells(library.read_text(errors="replace"))
    except OSError as error:
        problems.append(f"cannot read library: {error}")
        cells = set()
    if not cells:
        problems.append("no cell groups found in the library")

    # Check the mapped netlist
    if result.netlist is None:
        problems.append(f"no mapped netlist {NETLIST_NAME} was written")
    else:
        instances = netlist_cells(result.netlist)
        if not instances:
            problems.append("the mapped netlist instantiates no cell")
        internal = sorted({name for name in instances if name.startswith("$")})
        if internal:
            problems.append(f"unmapped internal cells left: {', '.join(internal)}")
        foreign = sorted({name for name in instances if not name.startswith("$")} - cells)
        if foreign:
            problems.append(f"cells not defined in the library: {', '.join(foreign)}")
        counts = STAT_CELLS_PATTERN.findall(result.log)
        if not counts:
            problems.append("no cell count from stat in the yosys log")
        elif int(counts[-1]) != len(instances):
            problems.append(
                f"netlist has {len(instances)} instances but stat reports {counts[-1]} cells"
            )

    # Check warnings about the written and the mapping library
    libraries = [library]
    named_cells = set(cells)
    if result.mapping_library.exists():
        libraries.append(result.mapping_library)
        named_cells |= library_cells(result.mapping_library.read_text(errors="replace"))
    counted, ignored = library_warnings(result.log + "\n" + result.output, libraries, named_cells)
    for line in ignored:
        print(f"  ignored: {line}")
    for line in counted:
        print(f"  warning: {line}")
        problems.append(f"warning: {line}")
    return problems


def check_tied_replacement(result, library):
    """Return the problems found with the tied NAND cells of one mapping run."""
    problems = []
    if result.returncode != 0 or result.netlist is None:
        return [f"mapping failed with status {result.returncode}"]
    if not result.mapping_library.exists():
        return [f"no mapping library {result.mapping_library.name} was written"]

    # Find the tied cell and its OAI21 cell
    written = library_cells(library.read_text(errors="replace"))
    extra = sorted(library_cells(result.mapping_library.read_text(errors="replace")) - written)
    if len(extra) != 1 or not extra[0].endswith(TIED_SUFFIX):
        return [f"mapping library adds {extra or 'no cell'}, not one tied cell"]
    tied = extra[0]
    oai21 = tied.removesuffix(TIED_SUFFIX)
    if oai21 not in written:
        return [f"{oai21} is not in the written library"]

    # Count what ABC placed
    placed = {cell: int(count) for cell, count in ABC_RESULT_PATTERN.findall(result.log)}
    print(f"  ABC placed {placed.get(tied, 0)} {tied} and {placed.get(oai21, 0)} {oai21}")
    if not placed.get(tied):
        problems.append(f"ABC placed no {tied}, so the replacement was not exercised")

    # Check the replacement instances
    instances = netlist_instances(result.netlist)
    left = [name for cell, name, _ in instances if cell == tied]
    if left:
        problems.append(f"{tied} left in the netlist: {', '.join(left)}")
    replaced = [entry for entry in instances if entry[1].startswith(TIED_INSTANCE_PREFIX)]
    if len(replaced) != placed.get(tied, 0):
        problems.append(f"{len(replaced)} replaced instances for {placed.get(tied, 0)} placed {tied}")
    for cell, name, pins in replaced:
        if cell != oai21:
            problems.append(f"{name} is a {cell}, not {oai21}")
        elif pins.get("A1") is None or pins.get("A1") != pins.get("A2"):
            problems.append(f"{name} has A1 on {pins.get('A1')} and A2 on {pins.get('A2')}")
    oai21_count = sum(1 for cell, _, _ in instances if cell == oai21)
    expected = placed.get(oai21, 0) + placed.get(tied, 0)
    if oai21_count != expected:
        problems.append(f"netlist has {oai21_count} {oai21}, ABC placed {expected} with the tied ones")
    return problems


def check_proof(result):
    """Return the problems found in one proof run, an empty list when the proof holds."""
    problems = []
    if result.returncode is None:
        problems.append(f"prove.sh did not finish within {PROOF_TIME_LIMIT} s")
    elif result.returncode != 0:
        problems.append(f"prove.sh exited with status {result.returncode}")
        problems.extend(
            line.strip()
            for line in dict.fromkeys(result.output.splitlines())
            if "ERROR" in line or (line.startswith("prove.sh:") and "proving" not in line)
        )
    if PROOF_SUCCESS not in result.log:
        problems.append(f"no successful SAT proof in {PROOF_LOG_NAME}")
    return problems


def report_proof(result, problems):
    print(f"proof of {result.netlist.name} in {result.seconds:.1f} s, status {result.returncode}")
    for line in result.output.splitlines():
        print(f"  {line}")
    for problem in problems:
        print(f"  problem: {problem}")


# Run a test once per built library, and once as a failure when there is none
each_built_library = pytest.mark.parametrize(
    "library",
    built_libraries() or [None],
    ids=lambda path: f"{path.parent.name}/{path.name}" if path else "no-library",
)


def require_library(library):
    if library is None:
        pytest.fail(f"no library under {LIBRARY_ROOT.relative_to(ROOT)}/*/, run make first")


def first_library():
    libraries = built_libraries()
    if not libraries:
        pytest.fail(f"no library under {LIBRARY_ROOT.relative_to(ROOT)}/*/, run make first")
    return libraries[0]


def mapped_netlist(out_dir):
    """Map the design onto the first built library and return the netlist path and its cell types."""
    result = map_design(first_library(), out_dir)
    assert result.returncode == 0 and result.netlist is not None, result.output
    return out_dir / NETLIST_NAME, sorted(set(netlist_cells(result.netlist)))


def copy_cell_modules(folder):
    modules = sorted(VERILOG_ROOT.glob("*.v"))
    assert modules, f"no cell modules under {VERILOG_ROOT.relative_to(ROOT)}, run make first"
    folder.mkdir(parents=True)
    for module in modules:
        (folder / module.name).write_text(module.read_text())
    return folder


def report(result, problems):
    instances = netlist_cells(result.netlist or "")
    summary = {name: instances.count(name) for name in sorted(set(instances))}
    print(f"mapped onto {result.library.name} in {result.seconds:.1f} s: {summary}")
    for problem in problems:
        print(f"  problem: {problem}")


def write_library(path, cell_names, garble=False):
    """Write a small made-up NLDM library holding the named cells."""
    values = '"10, 20, 60", "15, 30, 70", "30, 40, 90"'
    lines = [
        "library (made_up_R_tt) {",
        "  delay_model : table_lookup;",
        '  time_unit : "1ps";',
        "  capacitive_load_unit (1, ff);",
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        "  nom_voltage : 0.7;",
        "  nom_temperature : 25;",
        "  nom_process : 1;",
        "  lu_table_template (delay_3x3) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("5, 50, 200");',
        '    index_2 ("0.5, 4, 40");',
        "  }",
    ]
    for name in cell_names:
        inputs, functions, area = {**MADE_UP_CELLS, **FULL_ADDER}[name]
        lines += [f"  cell ({name}) {{", f"    area : {area};"]
        for pin in inputs:
            lines += [f"    pin ({pin}) {{", "      direction : input;", "      capacitance : 0.6;", "    }"]
        for output, function in functions.items():
            lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";']
            for pin in inputs:
                lines += ["      timing () {", f'        related_pin : "{pin}";']
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    lines += [f"        {table} (delay_3x3) {{", f"          values ({values});", "        }"]
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    text = "\n".join(lines) + "\n"

    # Drop the closing brace of the first pin group to garble it
    if garble:
        text = text.replace("      capacitance : 0.6;\n    }\n", "      capacitance : 0.6;\n", 1)
    Path(path).write_text(text)
    return Path(path)


def test_libraries_outside_the_mapping_are_named():
    for library in all_libraries():
        missing = outside_cells(library)
        if missing:
            print(f"{library.name}: not mapped, because this build does not characterise {', '.join(missing)}")
    assert built_libraries(), "no built library holds the cells the mapping needs"


def test_each_nldm_library_is_mapped_with_its_linear_library():
    built = built_libraries()
    nldm = [path for path in built if not path.stem.endswith("_linear")]
    assert nldm, "no built NLDM library holds the cells the mapping needs"
    for path in nldm:
        linear = path.with_name(path.stem + "_linear.lib")
        print(f"{path.name} and {linear.name}")
        assert linear in built, f"{linear.name} is not mapped"


@pytest.mark.parametrize("scope, missing", [("INVx1_ASAP7_75t_L OAI21xp5_ASAP7_75t_L", []),
                                            ("INVx1_ASAP7_75t_L", ["OAI21xp5_ASAP7_75t_L"])],
                         ids=["whole", "inverter-alone"])
def test_library_without_the_mapping_cells_in_the_build_is_left_out(monkeypatch, scope, missing):
    monkeypatch.setenv("BUILD_CELLS", scope)
    assert outside_cells(Path("zupathcheck_asap7_L_tt.lib")) == missing


@each_built_library
def test_mapping_onto_built_library(library):
    require_library(library)
    out_dir = SYNTH_ROOT / library.parent.name / library.stem
    result = map_design(library, out_dir)
    problems = check_mapping(result, library)
    report(result, problems)
    assert not problems, "\n".join(problems)


def assert_made_up_library_maps(library, out_dir):
    result = map_design(library, out_dir)
    problems = check_mapping(result, library)
    report(result, problems)
    assert problems == []
    assert set(netlist_cells(result.netlist)) <= set(MADE_UP_CELLS)


def test_mapping_onto_made_up_library(tmp_path):
    assert_made_up_library_maps(write_library(tmp_path / "made_up_R_tt.lib", MADE_UP_CELLS), tmp_path / "out")


LINEAR_TABLES_SCRIPT = ROOT / "synth" / "linear_tables.py"
LINEAR = {"intrinsic_rise": 5.0, "rise_resistance": 2.0, "slope_rise": 0.25,
          "intrinsic_fall": 4.0, "fall_resistance": 1.5, "slope_fall": 0.125}


def linear_tables():
    """synth/linear_tables.py as a module, with synth/ on the path for tied_nand.py, as when it runs."""
    if str(LINEAR_TABLES_SCRIPT.parent) not in sys.path:
        sys.path.insert(0, str(LINEAR_TABLES_SCRIPT.parent))
    spec = importlib.util.spec_from_file_location("linear_tables", LINEAR_TABLES_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_linear_library(path, cell_names, drop=(), header=True):
    """Write a small made-up generic_cmos library holding the named cells, without the attributes in drop."""
    lines = ["library (made_up_R_tt_linear) {", "  delay_model : generic_cmos;", '  time_unit : "1ps";',
             "  capacitive_load_unit (1, ff);", '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', "  nom_voltage : 0.7;", "  nom_temperature : 25;",
             "  nom_process : 1;"]
    if header:
        lines.append("  default_max_transition : 320;")
    for name in cell_names:
        inputs, functions, area = MADE_UP_CELLS[name]
        lines += [f"  cell ({name}) {{", f"    area : {area};"]
        for pin in inputs:
            lines += [f"    pin ({pin}) {{", "      direction : input;", "      capacitance : 0.6;", "    }"]
        for output, function in functions.items():
            lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";',
                      "      max_capacitance : 10;"]
            for pin in inputs:
                lines += ["      timing () {", f'        related_pin : "{pin}";']
                lines += [f"        {key} : {value:g};" for key, value in LINEAR.items() if key not in drop]
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def test_linear_tables_hold_the_linear_delay_at_every_corner(tmp_path):
    text = write_linear_library(tmp_path / "made_up_R_tt_linear.lib", ["INVx1_ASAP7_75t_R"]).read_text()
    converted = linear_tables().convert(text)
    print(converted)
    assert "delay_model : table_lookup;" in converted and "generic_cmos" not in converted
    assert not any(name in converted for name in LINEAR)
    # 5 + 2 C + 0.25 S and 4 + 1.5 C + 0.125 S at slews 0 and 320 ps and loads 0 and 10 fF
    for name, values in (("cell_rise", '"5, 25", "85, 105"'), ("rise_transition", '"5, 25", "85, 105"'),
                         ("cell_fall", '"4, 19", "44, 59"'), ("fall_transition", '"4, 19", "44, 59"')):
        group = re.search(rf"{name} \(linear_2x2\) \{{(.*?)\}}", converted, re.DOTALL).group(1)
        assert 'index_1 ("0, 320");' in group and 'index_2 ("0, 10");' in group
        assert f"values ({values});" in group, name


@pytest.mark.parametrize("drop, header, message", [(("slope_fall",), True, "timing group without slope_fall"),
                                                   ((), False, "no default_max_transition")])
def test_garbled_linear_library_is_refused(tmp_path, drop, header, message):
    library = write_linear_library(tmp_path / "made_up_R_tt_linear.lib", ["INVx1_ASAP7_75t_R"], drop, header)
    with pytest.raises(ValueError, match=message):
        linear_tables().convert(library.read_text())
    result = map_design(library, tmp_path / "out")
    print(result.output)
    assert result.returncode not in (0, None) and result.netlist is None


def test_library_that_is_not_linear_is_refused_by_the_conversion(tmp_path):
    library = write_library(tmp_path / "made_up_R_tt.lib", MADE_UP_CELLS)
    with pytest.raises(ValueError, match="not a generic_cmos library"):
        linear_tables().convert(library.read_text())


def test_mapping_onto_made_up_linear_library(tmp_path):
    library = write_linear_library(tmp_path / "made_up_R_tt_linear.lib", MADE_UP_CELLS)
    assert_made_up_library_maps(library, tmp_path / "out")
    assert (tmp_path / "out" / "made_up_R_tt_linear_tables.lib").is_file()


def test_two_output_cell_is_left_out_of_the_mapping_library(tmp_path):
    cells = ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "FAx1_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R"]
    library = write_library(tmp_path / "made_up_R_tt.lib", cells)
    result = map_design(library, tmp_path / "out")
    problems = check_mapping(result, library)
    report(result, problems)
    assert problems == []
    mapping = (tmp_path / "out" / ("made_up_R_tt" + MAPPING_SUFFIX)).read_text()
    assert "cell (FAx1_ASAP7_75t_R)" not in mapping and "cell (INVx1_ASAP7_75t_R)" in mapping
    assert "cell (FAx1_ASAP7_75t_R)" in library.read_text()


def test_library_without_two_input_gate_fails(tmp_path):
    cells = ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "AOI21xp5_ASAP7_75t_R"]
    library = write_library(tmp_path / "made_up_R_tt.lib", cells)
    result = map_design(library, tmp_path / "out")
    problems = check_mapping(result, library)
    report(result, problems)
    assert any("exited with status" in problem for problem in problems)
    assert any("no mapped netlist" in problem for problem in problems)
    assert any("two-input" in problem for problem in problems)
    assert not (tmp_path / "out" / ("made_up_R_tt" + MAPPING_SUFFIX)).exists()


def test_oai21_library_maps_with_tied_cell(tmp_path):
    cells = ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R"]
    library = write_library(tmp_path / "made_up_R_tt.lib", cells)
    result = map_design(library, tmp_path / "out")
    problems = check_mapping(result, library) + check_tied_replacement(result, library)
    report(result, problems)
    assert problems == []
    assert set(netlist_cells(result.netlist)) <= set(cells)


def test_library_rewritten_within_one_second_is_read_again(tmp_path):
    library = tmp_path / "made_up_R_tt.lib"
    write_library(library, ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"])
    first = map_design(library, tmp_path / "first")
    report(first, [])
    assert "NAND2xp33_ASAP7_75t_R" in netlist_cells(first.netlist or "")

    # Write a NOR2 library in place of the NAND2 one, with the same mtime
    stamp = library.stat()
    write_library(library, ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"])
    os.utime(library, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    second = map_design(library, tmp_path / "second")
    problems = check_mapping(second, library)
    report(second, problems)
    assert problems == []
    assert "NOR2xp33_ASAP7_75t_R" in netlist_cells(second.netlist)


@each_built_library
def test_tied_cells_are_replaced(library):
    require_library(library)
    out_dir = SYNTH_ROOT / library.parent.name / library.stem
    result = map_design(library, out_dir)
    problems = check_tied_replacement(result, library)
    report(result, problems)
    assert not problems, "\n".join(problems)


def test_garbled_library_fails(tmp_path):
    library = write_library(tmp_path / "made_up_R_tt.lib", MADE_UP_CELLS, garble=True)
    result = map_design(library, tmp_path / "out")
    problems = check_mapping(result, library)
    report(result, problems)
    assert any("exited with status" in problem for problem in problems)
    assert any("liberty" in problem.lower() for problem in problems)


def test_missing_library_fails(tmp_path):
    library = tmp_path / "absent_R_tt.lib"
    result = map_design(library, tmp_path / "out")
    problems = check_mapping(result, library)
    report(result, problems)
    assert any("exited with status" in problem for problem in problems)
    assert any("no mapped netlist" in problem for problem in problems)


def test_library_warnings_are_counted(tmp_path):
    library = write_library(tmp_path / "made_up_R_tt.lib", MADE_UP_CELLS)
    netlist = "module small_logic(x, a);\n  INVx1_ASAP7_75t_R _1_ (\n    .A(a),\n    .Y(x)\n  );\nendmodule\n"
    log = "\n".join([
        "1. Executing Liberty frontend: " + str(library),
        'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
        'ABC: Warning: Detected 1 multi-output cells (for example, "FAx1_ASAP7_75t_R").',
        "Warning: Found unsupported expression in NAND2xp33_ASAP7_75t_R.",
        "Warning: Wire small_logic.n is used but has no driver.",
        "       1    0.044 cells",
    ])
    result = MapResult(library, tmp_path, 0, "", log, netlist, 0.0)
    problems = check_mapping(result, library)
    report(result, problems)
    assert problems == [
        'warning: ABC: Warning: Detected 1 multi-output cells (for example, "FAx1_ASAP7_75t_R").',
        "warning: Warning: Found unsupported expression in NAND2xp33_ASAP7_75t_R.",
    ]


def test_mapping_library_warnings_are_counted(tmp_path):
    library = write_library(tmp_path / "made_up_R_tt.lib", MADE_UP_CELLS)
    mapping_library = tmp_path / ("made_up_R_tt" + MAPPING_SUFFIX)
    mapping_library.write_text("library (made_up_R_tt_abc) {\n  cell (OAI21xp5_ASAP7_75t_R_TIED) {\n  }\n}\n")
    netlist = "module small_logic(x, a);\n  INVx1_ASAP7_75t_R _1_ (\n    .A(a),\n    .Y(x)\n  );\nendmodule\n"
    log = f"Warning: Ignoring pg_pin groups in {mapping_library.name}.\n       1    0.044 cells\n"
    result = MapResult(library, tmp_path, 0, "", log, netlist, 0.0)
    problems = check_mapping(result, library)
    report(result, problems)
    assert problems == [f"warning: Warning: Ignoring pg_pin groups in {mapping_library.name}."]


def test_foreign_and_internal_cells_are_reported(tmp_path):
    library = write_library(tmp_path / "made_up_R_tt.lib", MADE_UP_CELLS)
    netlist = (
        "module small_logic(x, a, b);\n"
        "  output x;\n  input a;\n  input b;\n  wire n;\n"
        "  INVx1_nokit _1_ (\n    .A(a),\n    .Y(n)\n  );\n"
        "  \\$_AND_  _2_ (\n    .A(n),\n    .B(b),\n    .Y(x)\n  );\n"
        "endmodule\n"
    )
    result = MapResult(library, tmp_path, 0, "", "       2 cells\n", netlist, 0.0)
    problems = check_mapping(result, library)
    report(result, problems)
    assert any("INVx1_nokit" in problem for problem in problems)
    assert any("$_AND_" in problem for problem in problems)
    assert len(problems) == 2


@each_built_library
def test_mapped_design_equals_source(library):
    require_library(library)
    out_dir = SYNTH_ROOT / library.parent.name / library.stem
    mapping = map_design(library, out_dir)
    assert mapping.returncode == 0 and mapping.netlist is not None, mapping.output
    result = prove_design(out_dir / NETLIST_NAME, VERILOG_ROOT, out_dir)
    problems = check_proof(result)

    # Compare the cell modules read with the cells used
    read = set(MODULE_READ_PATTERN.findall(result.log)) - {"small_logic"}
    used = set(netlist_cells(mapping.netlist))
    if read != used:
        problems.append(f"cell modules read {sorted(read)}, cells used {sorted(used)}")
    report_proof(result, problems)
    assert not problems, "\n".join(problems)


def test_wrong_cell_function_fails(tmp_path):
    netlist, cells = mapped_netlist(tmp_path / "out")
    verilog_dir = copy_cell_modules(tmp_path / "verilog")

    # Swap AND for OR in the OAI21 function
    oai21 = [cell for cell in cells if cell.startswith("OAI21")]
    assert oai21, f"the mapped netlist uses no OAI21 cell: {cells}"
    module = verilog_dir / f"{oai21[0]}.v"
    text = module.read_text()
    planted = re.sub(r"(assign\s+Y\s*=[^;]*?)&", r"\1|", text, count=1)
    assert planted != text, f"no & in the assign of {module.name}"
    module.write_text(planted)

    result = prove_design(netlist, verilog_dir, tmp_path / "proof")
    problems = check_proof(result)
    report_proof(result, problems)
    assert result.returncode not in (0, None)
    assert PROOF_FAILURE in result.log
    assert "differs from" in result.output


def test_cell_without_module_fails(tmp_path):
    netlist, cells = mapped_netlist(tmp_path / "out")
    verilog_dir = copy_cell_modules(tmp_path / "verilog")
    (verilog_dir / f"{cells[0]}.v").unlink()

    result = prove_design(netlist, verilog_dir, tmp_path / "proof")
    problems = check_proof(result)
    report_proof(result, problems)
    assert result.returncode not in (0, None)
    assert f"no Verilog module for cell {cells[0]}" in result.output
    assert PROOF_SUCCESS not in result.log


def test_garbled_netlist_fails(tmp_path):
    netlist, _ = mapped_netlist(tmp_path / "out")

    # Drop the closing bracket of the first instance
    text = netlist.read_text()
    garbled = text.replace("\n  );\n", "\n", 1)
    assert garbled != text
    netlist.write_text(garbled)

    result = prove_design(netlist, VERILOG_ROOT, tmp_path / "proof")
    problems = check_proof(result)
    report_proof(result, problems)
    assert result.returncode not in (0, None)
    assert "syntax error" in result.output
    assert PROOF_SUCCESS not in result.log


def test_netlist_with_own_cell_module_fails(tmp_path):
    netlist, cells = mapped_netlist(tmp_path / "out")
    module = (VERILOG_ROOT / f"{cells[0]}.v").read_text()
    netlist.write_text(netlist.read_text() + module)

    result = prove_design(netlist, VERILOG_ROOT, tmp_path / "proof")
    problems = check_proof(result)
    report_proof(result, problems)
    assert result.returncode not in (0, None)
    assert "no other module" in result.output
