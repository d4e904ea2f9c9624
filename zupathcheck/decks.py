# SPICE deck assembly

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

DECK_FOLDER = Path(__file__).resolve().parent.parent / "decks"

# First window after an edge, before any point of the section has been measured
FIRST_WINDOW = 3e-9
WINDOW_FLOOR = 20e-12
EDGE_START = 5e-12
# Each charge integral starts this long before its edge. ngspice's integ dropped the first segment when
# its start fell on the edge's own breakpoint, 0.55% of INVx1's charge at one slew of the reference runs.
CHARGE_LEAD = 1e-12
# The last settle check sits just inside the stop time, which meas cannot reach
STOP_GUARD = 1e-13


# Last field of every results row, written by ngspice, so that a row cut short is refused
ROW_END = "end"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Drive:
    """The kit's driver waveforms, rise and fall, with the time unit of their tables."""
    rise: kit.DriverWaveform
    fall: kit.DriverWaveform
    time_scale: float

    def shares(self, edge):
        return self.rise.shares if edge == "rise" else self.fall.shares

    def times(self, edge, slew):
        """Seconds from the start of an edge of the given slew (in seconds) to each share of the swing."""
        waveform = self.rise if edge == "rise" else self.fall
        return [time * self.time_scale for time in waveform.at(slew / self.time_scale)]

    def duration(self, edge, slew):
        return self.times(edge, slew)[-1]

    def crossing(self, edge, slew, share):
        """Seconds from the start of the edge until it has travelled the share of the swing."""
        shares = self.shares(edge)
        if not shares[0] <= share <= shares[-1]:
            raise DeckError(f"share {share:g} of the swing lies outside the driver waveform")
        return float(np.interp(share, shares, self.times(edge, slew)))


@dataclass(frozen=True)
class Thresholds:
    vdd: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_low_rise: float
    slew_high_rise: float
    slew_low_fall: float
    slew_high_fall: float
    derate: float
    drive: Drive

    @classmethod
    def from_facts(cls, facts):
        return cls(
            vdd=facts.nom_voltage,
            input_rise=facts.input_threshold_pct_rise / 100,
            input_fall=facts.input_threshold_pct_fall / 100,
            output_rise=facts.output_threshold_pct_rise / 100,
            output_fall=facts.output_threshold_pct_fall / 100,
            slew_low_rise=facts.slew_lower_threshold_pct_rise / 100,
            slew_high_rise=facts.slew_upper_threshold_pct_rise / 100,
            slew_low_fall=facts.slew_lower_threshold_pct_fall / 100,
            slew_high_fall=facts.slew_upper_threshold_pct_fall / 100,
            derate=facts.slew_derate,
            drive=Drive(facts.driver_waveform_rise, facts.driver_waveform_fall, facts.time_scale),
        )

    # Share of the swing travelled when an input edge crosses its delay threshold
    def input_share(self, edge):
        return self.input_rise if edge == "rise" else 1 - self.input_fall

    def input_crossing(self, edge, slew):
        return self.drive.crossing(edge, slew, self.input_share(edge))

    # Share of the swing travelled when an input edge crosses its far slew threshold
    def far_share(self, edge):
        return self.slew_high_rise if edge == "rise" else 1 - self.slew_low_fall

    def far_crossing(self, edge, slew):
        return self.drive.crossing(edge, slew, self.far_share(edge))


@dataclass
class Bench:
    """One cell's circuit as ngspice sees it."""
    cell: str
    ports: list
    inputs: list
    outputs: list
    netlist: Path
    model_card: Path
    temperature: float
    thresholds: Thresholds


def results_echo(sid, index, values):
    """The control line that appends one results row, closed by the end marker."""
    return f'echo "{sid},{index},{",".join(values)},{ROW_END}" >> results.csv'


def node(port):
    return port.lower()


def instance_ports(ports):
    return " ".join({"VDD": "vdd", "VSS": "vss"}.get(port, node(port)) for port in ports)


def fill(template, fields):
    text = (DECK_FOLDER / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise DeckError(f"{template}: unfilled fields {sorted(set(left))}")
    return text


def common_fields(bench):
    th = bench.thresholds
    return {
        "CELL": bench.cell,
        "MODELCARD": bench.model_card,
        "NETLIST": bench.netlist.name,
        "TEMP": f"{bench.temperature:g}",
        "VDD": f"{th.vdd:g}",
        "DRIVE": drive_params(th),
        "PORTS": instance_ports(bench.ports),
        "EDGE_START": f"{EDGE_START:.6g}",
        "NODESETS": nodesets(bench.outputs),
    }


# Driver waveform

# Edge of the deck's parameters before the first point sets its own
DEFAULT_SLEW = 20e-12


def edge_points(th, edge, slew, start, low, high):
    """(time, volts) of one driver edge of the slew from low to high, from the time start on.

    Each share of the kit's normalized waveform is the share of the swing travelled, on a falling
    edge too, so a falling edge passes the same thresholds at the same times as a rising one.
    """
    times = th.drive.times(edge, slew)
    return [(start + time, low + share * (high - low)) for time, share in zip(times, th.drive.shares(edge))]


def waveform_points(th):
    """Points of the driver waveform, which must be as many for a rising edge as for a falling one,
    because one source serves both."""
    count = len(th.drive.shares("rise"))
    if len(th.drive.shares("fall")) != count:
        raise DeckError(f"the rising driver waveform has {count} points and the falling one "
                        f"{len(th.drive.shares('fall'))}: one source cannot take both")
    return count


def driver_source(name, net, start, end, th):
    """A PWL source that moves from start to end at ta along one edge of the kit's driver waveform.

    start and end are parameter names. The time and share of each point come from the w and s
    parameters, which edge_lines sets for a rising or a falling edge.
    """
    count = waveform_points(th)
    points = [("0", start)]
    for index in range(count):
        if index == 0:
            level = start
        elif index == count - 1:
            level = end
        else:
            level = f"{start}+s{index}*({end}-{start})"
        points.append((f"ta+w{index}", level))
    return f"{name} {net} 0 pwl(" + " ".join(f"'{time}' '{level}'" for time, level in points) + ")"


def edge_lines(th, edge, slew, command="alterparam"):
    """One line per time and share of the driver waveform of one edge at the slew."""
    lines = [f"{command} w{index}={time:.9g}" for index, time in enumerate(th.drive.times(edge, slew))]
    shares = th.drive.shares(edge)
    lines += [f"{command} s{index}={share:.9g}" for index, share in enumerate(shares) if 0 < index < len(shares) - 1]
    return lines


def drive_params(th):
    return "\n".join(edge_lines(th, "rise", DEFAULT_SLEW, ".param"))


def input_sources(bench, switching=True):
    """A PWL source per input; levels come from parameters so one deck serves every arc."""
    params = []
    sources = []
    for pin in bench.inputs:
        name = node(pin)
        params.append(f".param st_{name}=0 en_{name}=0")
        if switching:
            sources.append(driver_source(f"v{name}", name, f"st_{name}", f"en_{name}", bench.thresholds))
        else:
            sources.append(f"v{name} {name} 0 'st_{name}'")
    return "\n".join(params), "\n".join(sources)


def output_loads(bench, parameter=None):
    lines = []
    for pin in bench.outputs:
        name = node(pin)
        value = parameter or f"cl_{name}"
        lines.append(f"c{name} {name} 0 '{value}'")
    params = "" if parameter else "\n".join(f".param cl_{node(pin)}=0" for pin in bench.outputs)
    return params, "\n".join(lines)


def nodesets(nets):
    """A .nodeset per net at a parameter, which each run sets to the rail the truth table gives.

    ngspice settled silently on a false point without one (XNOR2xp5_R at A = B = 1 in an op, and
    MAJx2_L at A = B = C = 1 in a tran, with outputs near 1e23 V or supply currents near 1e9 A).
    """
    lines = [f".param ns_{node(net)}=0" for net in nets]
    lines += [f".nodeset v({node(net)})='ns_{node(net)}'" for net in nets]
    return "\n".join(lines)


def side_levels(bench, arc):
    """alterparam lines that tie the side inputs at their levels."""
    vdd = bench.thresholds.vdd
    lines = []
    for pin in bench.inputs:
        if pin != arc.pin:
            level = vdd if arc.levels[pin] else 0.0
            lines.append(f"alterparam st_{node(pin)}={level:g}")
            lines.append(f"alterparam en_{node(pin)}={level:g}")
    return lines


# One edge a run

# Each run of an edge starts from the DC operating point, which is read at time 0
INPUT_EDGES = ("rise", "fall")
RUNS = {"rise": "first", "fall": "second"}


def start_fields(run, outputs):
    """The supply current and every output's voltage at the operating point of a run."""
    return (f"supply_{run}",) + tuple(f"start_{run}_{output}" for output in outputs)


def edge_levels(th, pin, input_edge):
    """alterparam lines that set the pin's start and end level for one input edge."""
    low, high = (0.0, th.vdd) if input_edge == "rise" else (th.vdd, 0.0)
    return [f"alterparam st_{node(pin)}={low:g}", f"alterparam en_{node(pin)}={high:g}"]


def rail_lines(th, rails):
    """alterparam lines that put every output's .nodeset at its start rail."""
    return [f"alterparam ns_{node(net)}={th.vdd if level else 0.0:g}" for net, level in rails.items()]


def edge_run(th, input_edge, slew, window, tstep, tmax, supply="vdd"):
    """Control lines of one run: the driver edge at the slew, a stop time the window after it, the tran,
    and the operating point's supply current in the vector supply.

    window is a control expression. The run's stop time is left in $tss and a time just short of it,
    which meas can reach, in $tes.
    """
    duration = th.drive.duration(input_edge, slew)
    return edge_lines(th, input_edge, slew) + [
        f"let win = {window}",
        f"let tsv = {EDGE_START:.6g} + {duration:.6g} + win",
        'set tss = "$&tsv"',
        f"let tev = tsv - {STOP_GUARD:.6g}",
        'set tes = "$&tev"',
        "reset",
        f"tran {tstep:.6g} $tss 0 {tmax:.6g}",
        f"meas tran supply find i({supply}) at=0",
    ]


def keep(run, names):
    """set lines that keep measured vectors as variables named after the run, because a vector lives
    only in the plot of its tran."""
    return [f'set {name}_{run} = "$&{name}"' for name in names]


# Output edge of each input edge

def output_edges(sense):
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def crossing_meas(name, net, volts, edge, occurrence, start, stop=None):
    """The time at which net crosses volts on the edge, the occurrence counted from start (1, 2 or last)."""
    window = f" from={start}" + (f" to={stop}" if stop is not None else "")
    return f"meas tran {name} when v({node(net)})={volts:.6g} {edge}={occurrence}{window}"


def delay_meas(name, pin, output, input_edge, output_edge, th, start, stop):
    """Control lines that leave the delay in the vector name: from the input's first crossing of its
    threshold after start to the output's last crossing of its own before stop.

    The output's last crossing is the one it settles from. FAx1's SN can pass a threshold early on a
    shoulder and come back before its edge proper.
    """
    vin = th.vdd * (th.input_rise if input_edge == "rise" else th.input_fall)
    vout = th.vdd * (th.output_rise if output_edge == "rise" else th.output_fall)
    return [crossing_meas(f"{name}_in", pin, vin, input_edge, 1, start),
            crossing_meas(f"{name}_out", output, vout, output_edge, "last", start, stop),
            f"let {name} = {name}_out - {name}_in"]


def slew_meas(name, output, edge, th, start, stop):
    """Control lines that leave the transition in the vector name: the output's last crossings of both slew
    thresholds before stop, its final passage between them.

    A shoulder of FAx1's SN that dips just under 90% of the supply on a falling edge (CI to SN with A = 1,
    B = 0 at 1.02 fF) made the first crossings give 25.07 ps at a 7.71 ps input and 19.48 ps at 9.17 ps.
    """
    if edge == "rise":
        first, second = th.slew_low_rise * th.vdd, th.slew_high_rise * th.vdd
    else:
        first, second = th.slew_high_fall * th.vdd, th.slew_low_fall * th.vdd
    return [crossing_meas(f"{name}_from", output, first, edge, "last", start, stop),
            crossing_meas(f"{name}_to", output, second, edge, "last", start, stop),
            f"let {name} = {name}_to - {name}_from"]


# Leading fields of an arc row; start_fields of both runs follow
ARC_FIELDS = ("delay_first", "slew_first", "delay_second", "slew_second", "settled_first", "settled_second")


def arc_fields(outputs):
    return ARC_FIELDS + start_fields("first", outputs) + start_fields("second", outputs)


def start_meas(outputs):
    return [f"meas tran start_{node(output)} find v({node(output)}) at=0" for output in outputs]


def start_values(run, outputs):
    return [f"$supply_{run}"] + [f"$start_{node(output)}_{run}" for output in outputs]


# Delay of the next stage, measured where arc_section follows the arc's output into one
NEXT_FIELDS = ("next_first", "next_second")


def arc_section(sid, bench, arc, points, tstep, tmax, follow=None):
    """Delay and slew of both output edges of one arc at every (slew, load) point, in the order given.

    Each output edge is a run of its own from the DC operating point, with the pin at the edge's start
    level. Its window after the edge follows the edge measured at the point before it, scaled by the
    load ratio, so a small point is not simulated over a large point's time. With follow, the (net, sense)
    of a next stage that the arc's output drives, each run also measures that stage's delay, and the row
    ends with NEXT_FIELDS.
    """
    th = bench.thresholds
    load = f"cl_{node(arc.output)}"
    output_edges_ = dict(zip(INPUT_EDGES, output_edges(arc.sense)))
    rails = {}
    for input_edge in INPUT_EDGES:
        rails[input_edge] = arc.start_levels(input_edge)
        unknown = sorted(set(bench.outputs) - set(rails[input_edge]))
        if unknown:
            raise DeckError(f"{arc.cell} {arc.label}: no start level of {', '.join(unknown)}")
    lines = [f"* section {sid}: {arc.label}"]
    lines += side_levels(bench, arc)
    for pin in bench.outputs:
        if pin != arc.output:
            lines.append(f"alterparam cl_{node(pin)}=0")
    previous = None
    row_start = None
    for index, (slew, cap) in enumerate(points):
        lines.append(f"* point {index}: slew {slew:.6g} load {cap:.6g}")
        lines.append(f"alterparam {load}={cap:.6g}")
        for input_edge in INPUT_EDGES:
            run = RUNS[input_edge]
            output_edge = output_edges_[input_edge]
            if previous is None:
                window = f"{FIRST_WINDOW:.6g}"
            elif slew == previous[0]:
                window = f"{cap / previous[1]:.6g}*$est_{run} + {WINDOW_FLOOR:.6g}"
            else:
                # A new row's slower input slows the output too, by up to the input edge
                duration = th.drive.duration(input_edge, slew)
                window = f"{cap / row_start[1]:.6g}*$estrow_{run} + {duration:.6g} + {WINDOW_FLOOR:.6g}"
            lines += edge_levels(th, arc.pin, input_edge)
            lines += rail_lines(th, rails[input_edge])
            lines += edge_run(th, input_edge, slew, window, tstep, tmax)
            lines += start_meas(bench.outputs)
            lines += delay_meas("delay", arc.pin, arc.output, input_edge, output_edge, th, 0, "$tes")
            lines += slew_meas("slew", arc.output, output_edge, th, 0, "$tes")
            lines += [f"meas tran settled find v({node(arc.output)}) at=$tes",
                      "let est = delay + 2*slew"]
            lines += keep(run, ["delay", "slew", "settled", "supply", "est"]
                          + [f"start_{node(output)}" for output in bench.outputs])
            if follow:
                net, sense = follow
                next_edge = dict(zip(INPUT_EDGES, output_edges(sense)))[output_edge]
                lines += delay_meas("next", arc.output, net, output_edge, next_edge, th, 0, "$tes")
                lines += keep(run, ["next"])
            # Keep the row's estimate too, for the first point of the next row
            if row_start is None or slew != row_start[0]:
                lines.append(f'set estrow_{run} = "$&est"')
        lines.append(results_echo(sid, index, ["$delay_first", "$slew_first", "$delay_second", "$slew_second",
                                               "$settled_first", "$settled_second"]
                                  + start_values("first", bench.outputs) + start_values("second", bench.outputs)
                                  + (["$next_first", "$next_second"] if follow else [])))
        if row_start is None or slew != row_start[0]:
            row_start = (slew, cap)
        previous = (slew, cap)
    return "\n".join(lines)


# Truth table

def truth_section(sid, bench):
    vdd = bench.thresholds.vdd
    lines = [f"* section {sid}: truth table"]
    count = 2 ** len(bench.inputs)
    for index in range(count):
        bits = [(index >> (len(bench.inputs) - 1 - k)) & 1 for k in range(len(bench.inputs))]
        for pin, bit in zip(bench.inputs, bits):
            lines.append(f"alterparam st_{node(pin)}={vdd if bit else 0:g}")
        lines += ["reset", "op"]
        fields = []
        for pin in bench.outputs:
            lines.append(f"let out_{node(pin)} = v({node(pin)})")
            fields.append(f"$&out_{node(pin)}")
        lines.append(results_echo(sid, index, fields))
    return "\n".join(lines)


# Charge into an input

CHARGE_FIELDS = ("charge_rise", "charge_fall", "charge_rise_swing", "charge_fall_swing", "charge_rise_far",
                 "charge_fall_far", "settled_first", "settled_second")


def charge_fields(outputs):
    return CHARGE_FIELDS + start_fields("first", outputs) + start_fields("second", outputs)


def charge_run(source, output, input_edge, slew, th, window, tstep, tmax, rails, supply="vdd"):
    """Control lines of one run whose charge from the start of the edge to the input's delay threshold, to
    its far slew threshold and to the stop time is left in the variables charge_<run>, far_<run> and
    swing_<run>."""
    run = RUNS[input_edge]
    threshold = EDGE_START + th.input_crossing(input_edge, slew)
    far = EDGE_START + th.far_crossing(input_edge, slew)
    start = EDGE_START - CHARGE_LEAD
    lines = rail_lines(th, rails)
    lines += edge_run(th, input_edge, slew, f"{window:.6g}", tstep, tmax, supply)
    lines += start_meas(rails)
    lines += [f"meas tran charge integ i({source}) from={start:.9g} to={threshold:.9g}",
              f"meas tran far integ i({source}) from={start:.9g} to={far:.9g}",
              f"meas tran swing integ i({source}) from={start:.9g} to=$tes",
              f"meas tran settled find v({node(output)}) at=$tes"]
    return lines + keep(run, ["charge", "far", "swing", "settled", "supply"]
                        + [f"start_{node(net)}" for net in rails])


def charge_values(outputs):
    return (["$charge_first", "$charge_second", "$swing_first", "$swing_second", "$far_first", "$far_second",
             "$settled_first", "$settled_second"] + start_values("first", outputs) + start_values("second", outputs))


def pincap_section(sid, bench, arc, slew, cstd, window, tstep, tmax):
    th = bench.thresholds
    lines = [f"* section {sid}: charge into {arc.label}"]
    lines += side_levels(bench, arc)
    lines.append(f"alterparam cstd={cstd:.6g}")
    for input_edge in INPUT_EDGES:
        lines += edge_levels(th, arc.pin, input_edge)
        lines += charge_run(f"v{node(arc.pin)}", arc.output, input_edge, slew, th, window, tstep, tmax,
                            arc.start_levels(input_edge))
    lines.append(results_echo(sid, 0, charge_values(bench.outputs)))
    return "\n".join(lines)


# The reference inverter's output, and the rail it starts at for each input edge
REFERENCE_OUTPUT = "yref"
REFERENCE_STARTS = {"rise": 1, "fall": 0}
STDLOAD_FIELDS = charge_fields([REFERENCE_OUTPUT]) + ("slew_rise", "slew_fall")


def stdload_section(sid, bench, slew, cstd, window, tstep, tmax):
    th = bench.thresholds
    lines = [f"* section {sid}: standard load at slew {slew:.6g}", f"alterparam cstd={cstd:.6g}"]
    for input_edge in INPUT_EDGES:
        run = RUNS[input_edge]
        lines += edge_levels(th, "drv", input_edge)
        lines += charge_run("vin", REFERENCE_OUTPUT, input_edge, slew, th, window, tstep, tmax,
                            {REFERENCE_OUTPUT: REFERENCE_STARTS[input_edge]})
        # The reference output falls while the input rises
        output_edge = "fall" if input_edge == "rise" else "rise"
        lines += slew_meas("edge", REFERENCE_OUTPUT, output_edge, th, 0, "$tes")
        lines += keep(run, ["edge"])
    lines.append(results_echo(sid, 0, charge_values([REFERENCE_OUTPUT]) + ["$edge_second", "$edge_first"]))
    return "\n".join(lines)
