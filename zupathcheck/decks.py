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
    }


# Driver waveform

# Edge of the deck's parameters before the first point sets its own
DEFAULT_SLEW = 20e-12
EDGE_PARAMS = {"rise": "wr", "fall": "wf"}


def _level(low, high, share):
    if share == 0:
        return low
    if share == 1:
        return high
    return f"{low}+{share:.9g}*({high}-{low})"


def edge_points(th, edge, slew, start, low, high):
    """(time, volts) of one driver edge of the slew from low to high, from the time start on.

    Each share of the kit's normalized waveform is the share of the swing travelled, on a falling
    edge too, so a falling edge passes the same thresholds at the same times as a rising one.
    """
    times = th.drive.times(edge, slew)
    return [(start + time, low + share * (high - low)) for time, share in zip(times, th.drive.shares(edge))]


def driver_source(name, net, low, high, th):
    """A PWL source that rises from low to high at ta and falls back at tb, each edge the kit's driver
    waveform; low and high are parameter names, and the edge times come from the wr and wf parameters."""
    points = [("0", low)]
    for edge, start, first, last in (("rise", "ta", low, high), ("fall", "tb", high, low)):
        prefix = EDGE_PARAMS[edge]
        for index, share in enumerate(th.drive.shares(edge)):
            points.append((f"{start}+{prefix}{index}", _level(first, last, share)))
    return f"{name} {net} 0 pwl(" + " ".join(f"'{time}' '{level}'" for time, level in points) + ")"


def drive_lines(th, slew, command="alterparam"):
    """One line per edge time of the driver waveform at the slew, for both edges."""
    lines = []
    for edge, prefix in EDGE_PARAMS.items():
        for index, time in enumerate(th.drive.times(edge, slew)):
            lines.append(f"{command} {prefix}{index}={time:.9g}")
    return lines


def drive_params(th):
    return "\n".join(drive_lines(th, DEFAULT_SLEW, ".param"))


def input_sources(bench, switching=True):
    """A PWL source per input; levels come from parameters so one deck serves every arc."""
    params = []
    sources = []
    for pin in bench.inputs:
        name = node(pin)
        params.append(f".param lo_{name}=0 hi_{name}=0")
        if switching:
            sources.append(driver_source(f"v{name}", name, f"lo_{name}", f"hi_{name}", bench.thresholds))
        else:
            sources.append(f"v{name} {name} 0 'lo_{name}'")
    return "\n".join(params), "\n".join(sources)


def output_loads(bench, parameter=None):
    lines = []
    for pin in bench.outputs:
        name = node(pin)
        value = parameter or f"cl_{name}"
        lines.append(f"c{name} {name} 0 '{value}'")
    params = "" if parameter else "\n".join(f".param cl_{node(pin)}=0" for pin in bench.outputs)
    return params, "\n".join(lines)


def side_levels(bench, arc):
    """alterparam lines that tie the side inputs and make the arc's pin switch."""
    vdd = bench.thresholds.vdd
    lines = []
    for pin in bench.inputs:
        name = node(pin)
        if pin == arc.pin:
            low, high = 0.0, vdd
        else:
            low = high = vdd if arc.levels[pin] else 0.0
        lines.append(f"alterparam lo_{name}={low:g}")
        lines.append(f"alterparam hi_{name}={high:g}")
    return lines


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


ARC_FIELDS = ("delay_first", "slew_first", "delay_second", "slew_second", "settled_first", "settled_second",
              "settled_start")


def arc_section(sid, bench, arc, points, tstep, tmax):
    """Delay and slew of both edges of one arc at every (slew, load) point, in the order given.

    Each point's window after an edge follows the transition measured at the point before
    it, scaled by the load ratio, so a small point is not simulated over a large point's time.
    """
    th = bench.thresholds
    load = f"cl_{node(arc.output)}"
    first_edge, second_edge = output_edges(arc.sense)
    lines = [f"* section {sid}: {arc.label}"]
    lines += side_levels(bench, arc)
    for pin in bench.outputs:
        if pin != arc.output:
            lines.append(f"alterparam cl_{node(pin)}=0")
    previous = None
    row_start = None
    for index, (slew, cap) in enumerate(points):
        rise = th.drive.duration("rise", slew)
        fall = th.drive.duration("fall", slew)
        if previous is None:
            window = f"{FIRST_WINDOW:.6g}"
        elif slew == previous[0]:
            window = f"{cap / previous[1]:.6g}*$ests + {WINDOW_FLOOR:.6g}"
        else:
            window = f"{cap / row_start[1]:.6g}*$estrows + {max(rise, fall):.6g} + {WINDOW_FLOOR:.6g}"
        lines.append(f"* point {index}: slew {slew:.6g} load {cap:.6g}")
        if previous is None or slew != previous[0]:
            lines += drive_lines(th, slew)
        lines += [
            f"alterparam {load}={cap:.6g}",
            f"let win = {window}",
            f"let tbv = {EDGE_START:.6g} + {rise:.6g} + win",
            f"let tsv = tbv + {fall:.6g} + win",
            'set tbs = "$&tbv"',
            'set tss = "$&tsv"',
            f"let tev = tsv - {STOP_GUARD:.6g}",
            'set tes = "$&tev"',
            "alterparam tb=$tbs",
            "reset",
            f"tran {tstep:.6g} $tss 0 {tmax:.6g}",
            *delay_meas("dfirst", arc.pin, arc.output, "rise", first_edge, th, 0, "$tbs"),
            *slew_meas("sfirst", arc.output, first_edge, th, 0, "$tbs"),
            *delay_meas("dsecond", arc.pin, arc.output, "fall", second_edge, th, "$tbs", "$tes"),
            *slew_meas("ssecond", arc.output, second_edge, th, "$tbs", "$tes"),
            f"meas tran vfirst find v({node(arc.output)}) at=$tbs",
            f"meas tran vsecond find v({node(arc.output)}) at=$tes",
            f"meas tran vstart find v({node(arc.output)}) at={EDGE_START:.6g}",
            results_echo(sid, index, ["$&dfirst", "$&sfirst", "$&dsecond", "$&ssecond", "$&vfirst", "$&vsecond",
                                      "$&vstart"]),
            "let est = dfirst + 2*sfirst + dsecond + 2*ssecond",
            'set ests = "$&est"',
        ]
        # Keep the row's estimate as a variable, because a vector lives only in the plot of its tran
        if row_start is None or slew != row_start[0]:
            lines.append('set estrows = "$&est"')
            row_start = (slew, cap)
        previous = (slew, cap)
    return "\n".join(lines)


def truth_section(sid, bench):
    vdd = bench.thresholds.vdd
    lines = [f"* section {sid}: truth table"]
    count = 2 ** len(bench.inputs)
    for index in range(count):
        bits = [(index >> (len(bench.inputs) - 1 - k)) & 1 for k in range(len(bench.inputs))]
        for pin, bit in zip(bench.inputs, bits):
            lines.append(f"alterparam lo_{node(pin)}={vdd if bit else 0:g}")
        lines += ["reset", "op"]
        fields = []
        for pin in bench.outputs:
            lines.append(f"let out_{node(pin)} = v({node(pin)})")
            fields.append(f"$&out_{node(pin)}")
        lines.append(results_echo(sid, index, fields))
    return "\n".join(lines)


CHARGE_FIELDS = ("charge_rise", "charge_fall", "charge_rise_swing", "charge_fall_swing",
                 "settled_first", "settled_second")


def charge_times(th, slew, window):
    """Start of the rising edge, start of the falling edge and stop time of a charge deck."""
    tb = EDGE_START + th.drive.duration("rise", slew) + window
    return EDGE_START, tb, tb + th.drive.duration("fall", slew) + window


def _charge_lines(source, output, slew, th, window):
    """Charge from the start of each edge to the input's delay threshold, and over the whole edge.

    Returns the control lines and the values for the results row.
    """
    ta, tb, tstop = charge_times(th, slew, window)
    rise_end = ta + th.input_crossing("rise", slew)
    fall_end = tb + th.input_crossing("fall", slew)
    settle = (f"meas tran vfirst find v({node(output)}) at={tb:.6g}\n"
              f"meas tran vsecond find v({node(output)}) at={tstop - STOP_GUARD:.6g}")
    return drive_lines(th, slew) + [
        f"alterparam tb={tb:.9g}",
        "reset",
        f"tran {{TSTEP}} {tstop:.9g} 0 {{TMAX}}",
        f"meas tran qrise integ i({source}) from={ta - CHARGE_LEAD:.9g} to={rise_end:.9g}",
        f"meas tran qfall integ i({source}) from={tb - CHARGE_LEAD:.9g} to={fall_end:.9g}",
        f"meas tran qriseall integ i({source}) from={ta - CHARGE_LEAD:.9g} to={tb - CHARGE_LEAD:.9g}",
        f"meas tran qfallall integ i({source}) from={tb - CHARGE_LEAD:.9g} to={tstop:.9g}",
        settle,
    ], ["$&qrise", "$&qfall", "$&qriseall", "$&qfallall", "$&vfirst", "$&vsecond"]


def pincap_section(sid, bench, arc, slew, cstd, window, tstep, tmax):
    lines = [f"* section {sid}: charge into {arc.label}"]
    lines += side_levels(bench, arc)
    lines.append(f"alterparam cstd={cstd:.6g}")
    body, values = _charge_lines(f"v{node(arc.pin)}", arc.output, slew, bench.thresholds, window)
    lines += [line.replace("{TSTEP}", f"{tstep:.6g}").replace("{TMAX}", f"{tmax:.6g}") for line in body]
    lines.append(results_echo(sid, 0, values))
    return "\n".join(lines)


STDLOAD_FIELDS = CHARGE_FIELDS + ("slew_rise", "slew_fall")


def stdload_section(sid, bench, slew, cstd, window, tstep, tmax):
    th = bench.thresholds
    lines = [f"* section {sid}: standard load at slew {slew:.6g}", f"alterparam cstd={cstd:.6g}"]
    body, values = _charge_lines("vin", "yref", slew, th, window)
    lines += [line.replace("{TSTEP}", f"{tstep:.6g}").replace("{TMAX}", f"{tmax:.6g}") for line in body]
    # The run holds one rising and one falling edge of the reference output
    end = f"{charge_times(th, slew, window)[2] - STOP_GUARD:.9g}"
    lines += slew_meas("srise", "yref", "rise", th, 0, end)
    lines += slew_meas("sfall", "yref", "fall", th, 0, end)
    lines.append(results_echo(sid, 0, values + ["$&srise", "$&sfall"]))
    return "\n".join(lines)
