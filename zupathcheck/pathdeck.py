# Transistor deck of a path

from pathlib import Path

from . import characterise as flow
from . import decks, kit
from .cases import PathError
from .measure import Job, MeasureError, Section, run_jobs

# Transient window: the input edge, then this much per stage, then the tail
STAGE_WINDOW = 400e-12
TAIL_WINDOW = 1e-9
# Times the window may be doubled when a stage output has not reached its final rail at the end.
# FAx1 A to SN with 46 fF on both outputs takes 1134 ps a stage.
WINDOW_DOUBLINGS = 3


def _nodes(subckt, connect):
    nets = []
    for port in subckt.ports:
        net = {"VDD": "vdd", "VSS": "vss"}.get(port) or connect.get(port)
        if not net:
            raise PathError(f"{subckt.name}: port {port} left open")
        nets.append(net)
    return " ".join(nets)


def stage_node(number):
    return f"n{number}"


def fanout_node(number, index, pin):
    return f"f{number}_{index}_{pin.lower()}"


def open_node(number, index, place, pin):
    """The open output of a pin that fanout cell index of stage number drives."""
    return f"g{number}_{index}_{place}_{pin.lower()}"


def side_node(number, pin):
    return f"n{number}_{pin.lower()}"


def netlist_path(build, cells, names):
    """The converted subcircuits of exactly the named cells, from each cell's own flavour."""
    names = sorted(set(names))
    text = "".join(kit.ngspice_subckt(cells.subckt(name)) + "\n" for name in names)
    path = Path(build) / "netlist" / "paths" / ("+".join(names) + ".sp")
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


def circuit_lines(plan, cells, first=1):
    """Every stage from first on, its fanout and its loads. A fanout output carries the pins it drives, each
    with its output open, or else one standard load."""
    case = plan.case
    lines = []
    for number in range(first, len(case.stages) + 1):
        stage = case.stages[number - 1]
        connect = {pin: ("vdd" if level else "vss") for pin, level in stage.sides.items()}
        connect[stage.input] = stage_node(number - 1)
        connect[stage.output] = stage_node(number)
        for pin in stage.loads_ff:
            connect[pin] = side_node(number, pin)
        lines.append(f"xs{number} {_nodes(cells.subckt(stage.cell), connect)} {stage.cell}")
        lines.append(f"cw{number} {stage_node(number)} 0 {stage.wire_ff:.6g}f")
        for pin, value in sorted(stage.loads_ff.items()):
            lines.append(f"cl{number}_{pin.lower()} {side_node(number, pin)} 0 {value:.6g}f")
        for index, load in enumerate(stage.fanout):
            connect = {pin: ("vdd" if level else "vss") for pin, level in load.sides.items()}
            connect[load.pin] = stage_node(number)
            standard = cells.standard_loads[flow.flavour_of(load.cell)]
            for pin in cells.logics[load.cell].outputs:
                connect[pin] = fanout_node(number, index, pin)
                if not load.drives:
                    lines.append(f"cf{number}_{index}_{pin.lower()} {fanout_node(number, index, pin)} 0 "
                                 f"{standard:.6g}f")
            lines.append(f"xf{number}_{index} {_nodes(cells.subckt(load.cell), connect)} {load.cell}")
            output = fanout_node(number, index, cells.logics[load.cell].outputs[0])
            for place, pin in enumerate(load.drives):
                connect = {name: ("vdd" if level else "vss") for name, level in pin.sides.items()}
                connect[pin.pin] = output
                for name in cells.logics[pin.cell].outputs:
                    connect[name] = open_node(number, index, place, name)
                lines.append(f"xg{number}_{index}_{place} {_nodes(cells.subckt(pin.cell), connect)} {pin.cell}")
    return lines


def fields_of(first, last):
    names = []
    for number in range(first, last + 1):
        names += [f"arrival_{number}", f"slew_{number}", f"start_{number}", f"end_{number}"]
    return tuple(names)


def window_lines(plan, first, stop, th, doublings):
    """Control lines that run the transient to stop and run it again at twice the stop time, at most
    doublings times, until every stage output from first on ends within the settle band of its final rail.

    The end values are left as vectors e<stage> of the last run.
    """
    band = flow.SETTLE_FRACTION * th.vdd
    stages = range(first, len(plan.case.stages) + 1)
    finals = {number: th.vdd if plan.edges[number - 1] == "rise" else 0.0 for number in stages}
    lines = [f'set stop = "{stop:.6g}"', "set tries = 0", f"while $tries <= {doublings}",
             f"  tran {flow.TIME_STEP:.6g} $stop 0 {flow.LARGEST_STEP:.6g}",
             f"  let tev = $stop - {decks.STOP_GUARD:.6g}", '  set tes = "$&tev"']
    lines += [f"  meas tran e{number} find v({stage_node(number)}) at=$tes" for number in stages]
    lines += ["  let away = " + " + ".join(f"(abs(e{number} - {finals[number]:g}) gt {band:.6g})"
                                            for number in stages),
              "  if away = 0", "    break", "  end",
              "  let longer = $stop * 2", '  set stop = "$&longer"',
              "  let more = $tries + 1", '  set tries = "$&more"', "end"]
    return lines


def path_job(plan, cells, build, first=1, slew_ps=None, edge=None, tag="path"):
    """One control script for the case from stage first on, driven by the kit's driver waveform at that
    stage's input."""
    case = plan.case
    lead = cells.context(case.stages[0].cell)
    th = lead.thresholds
    slew_ps = case.input_slew_ps if slew_ps is None else slew_ps
    edge = case.input_edge if edge is None else edge
    low, high = (0.0, th.vdd) if edge == "rise" else (th.vdd, 0.0)
    start = stage_node(first - 1)
    points = decks.edge_points(th, edge, slew_ps * flow.PICO, decks.EDGE_START, low, high)
    source = f"vin {start} 0 pwl(0 {low:g} " + " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points) + ")"
    count = len(case.stages) - first + 1
    stop = points[-1][0] + STAGE_WINDOW * count + TAIL_WINDOW
    lines = [f"* section @SID@: case {case.name} from stage {first}"]
    lines += window_lines(plan, first, stop, th, WINDOW_DOUBLINGS)
    values = []
    for number in range(first, len(case.stages) + 1):
        node = stage_node(number)
        out_edge = plan.edges[number - 1]
        lines += decks.delay_meas(f"d{number}", start, node, edge, out_edge, th, 0, "$tes")
        lines += decks.slew_meas(f"s{number}", node, out_edge, th, 0, "$tes")
        lines.append(f"meas tran b{number} find v({node}) at={decks.EDGE_START:.6g}")
        values += [f"$&d{number}", f"$&s{number}", f"$&b{number}", f"$&e{number}"]
    lines.append(decks.results_echo("@SID@", 0, values))
    section = Section("\n".join(lines), fields_of(first, len(case.stages)),
                      f"case {case.name} from stage {first}", [f"slew {slew_ps:.6g} ps {edge}"])
    netlist = netlist_path(build, cells, case.cells)
    fields = {"CASE": f"{case.name} from stage {first}", "MODELCARD": lead.model_card, "NETLIST": netlist.name,
              "TEMP": f"{lead.facts.nom_temperature:g}", "VDD": f"{th.vdd:g}", "SOURCE": source,
              "STAGES": "\n".join(circuit_lines(plan, cells, first))}
    return Job(f"{cells.corner}_{tag}_{case.name}_{first}", "path.sp", fields, [section],
               [netlist, lead.model_card, lead.osdi], lead.osdi)


def read_transient(plan, row, th, first=1):
    """Arrival and slew at every stage output in ps, after checking each output left and reached its rail."""
    case = plan.case
    names = fields_of(first, len(case.stages))
    if len(row) != len(names):
        raise PathError(f"case {case.name}: {len(row)} values from ngspice, expected {len(names)}")
    values = dict(zip(names, row))
    found = []
    for number in range(first, len(case.stages) + 1):
        high = plan.edges[number - 1] == "rise"
        for name, level in ((f"start_{number}", not high), (f"end_{number}", high)):
            target = th.vdd if level else 0.0
            if not abs(values[name] - target) <= flow.SETTLE_FRACTION * th.vdd:
                raise PathError(f"case {case.name} stage {number}: output at {values[name]:.4f} V, not at "
                                f"{target:g} V at the {name.split('_')[0]} check")
        found.append({"arrival_ps": float(values[f"arrival_{number}"]) / flow.PICO,
                      "slew_ps": float(values[f"slew_{number}"]) / th.derate / flow.PICO})
    return found


def simulate(plans, cells, build):
    """ngspice arrival and slew per stage, per case."""
    jobs = [path_job(plan, cells, build) for plan in plans]
    try:
        results = run_jobs(jobs, build)
    except MeasureError as error:
        raise PathError(f"ngspice: {error}") from None
    return [read_transient(plan, rows[0][0], cells.context(plan.case.stages[0].cell).thresholds)
            for plan, rows in zip(plans, results)]


def stage_decks(plan, cells, build, measured):
    """Each stage alone, driven by the kit's driver waveform with the slew and edge that reached it in the
    path deck."""
    case = plan.case
    th = cells.context(case.stages[0].cell).thresholds
    jobs = []
    for number in range(1, len(case.stages) + 1):
        if number == 1:
            slew, edge = case.input_slew_ps, case.input_edge
        else:
            slew, edge = measured[number - 2]["slew_ps"], plan.edges[number - 2]
        jobs.append(path_job(plan, cells, build, number, slew, edge, "stage"))
    try:
        results = run_jobs(jobs, build)
    except MeasureError as error:
        raise PathError(f"ngspice: {error}") from None
    return [read_transient(plan, rows[0][0], th, number)[0]["arrival_ps"]
            for number, rows in enumerate(results, 1)]
