"""Timing agreement of OpenSTA and ngspice on paths of the routed acc16, and the GLBB derate."""

import argparse
import math
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import timing
from ..characterise import cells as cell_info
from ..characterise import setup
from ..characterise.cells import SUPPLIES
from ..characterise.fixture import RAMP_SHARE, THRESHOLD, measured_ramp
from ..spice.session import Job, Session, SpiceError
from .routed import RoutedError, levels, read_netlist, read_spef

ROOT = setup.ROOT
WORK = ROOT / "build" / "study" / "agreement"
CORNERS = ("tt_027C_0v30", "ss_027C_0v30")
AGREEMENT = 0.05                # ngspice within this share of OpenSTA
WINDOW_PATHS = 2.5              # the window after the launch lasts this many OpenSTA path delays
SWITCHED = 0.1                  # a net has switched when it ends within this share of VDD of its rail


class AgreementError(ValueError):
    pass


# PATHS AND CASES
@dataclass
class Path_:
    name: str
    start: str                  # input port
    end: str                    # output port
    through: tuple = ()         # pins that pick the route where several lead from start to end


PATHS = {
    "glbb": Path_("glbb", "x[0]", "cout"),
    "zbb": Path_("zbb", "x[0]", "cout_zbb"),
    "unit": Path_("unit", "x[0]", "cout_unit"),
    "read": Path_("read", "raddr[0]", "sum[0]",
                  ("read_port[1].select_driver/X", "slices[0].pairs[0].read_select_gate/B2")),
}


def vector(operand=0, x=0, raddr=0, words=None):
    """Port levels and stored word bits of one input vector; the operand is word raddr."""
    ports = {f"x[{bit}]": (x >> bit) & 1 for bit in range(16)}
    ports.update({f"raddr[{bit}]": (raddr >> bit) & 1 for bit in range(3)})
    ports.update({f"waddr[{bit}]": 0 for bit in range(3)})
    ports.update({"we": 0, "clk": 1})
    contents = dict(words or {})
    contents.setdefault(raddr, operand)
    stored = {f"word[{word}][{bit}]": (value >> bit) & 1 for word, value in contents.items() for bit in range(16)}
    return ports, stored


@dataclass
class Case:
    name: str
    path: str
    first: tuple                # (ports, stored) held before the launch
    second: tuple               # (ports, stored) after it
    history: str = "H"          # H or period: how long first is held
    start: str = None           # pin launched from, where the path's start port does not switch
    agreement: bool = True      # compared with OpenSTA, or only used for the derate


# Each adder case is the word plus x. The literal reverse of the rising ripple drops every A at once,
# so each carry falls from its own stage; the falling ripple keeps the word and drops x[0] alone. The
# swapped cases put the ones in x, which gives each stage the side state (A 0, B 1) of the Liberty's
# slowest carry arc.
CASES = [
    Case("rising", "glbb", vector(0x0000, 0x0000), vector(0xFFFF, 0x0001)),
    Case("rising_swapped", "glbb", vector(0x0000, 0x0000), vector(0x0001, 0xFFFF)),
    Case("falling", "glbb", vector(0xFFFF, 0x0001), vector(0xFFFF, 0x0000)),
    Case("falling_swapped", "glbb", vector(0x0001, 0xFFFF), vector(0x0001, 0xFFFE)),
    Case("reverse", "glbb", vector(0xFFFF, 0x0001), vector(0x0000, 0x0000)),
    Case("review_rising", "glbb", vector(0x5555, 0x5555), vector(0xFFFF, 0x0001),
         start="slices[1].adder_glbb/A"),
    Case("alternating_falling", "glbb", vector(0xAAAA, 0xAAAA), vector(0xFFFF, 0x0000), agreement=False),
    Case("period_rising", "glbb", vector(0x0000, 0x0000), vector(0xFFFF, 0x0001), history="period",
         agreement=False),
    Case("period_falling", "glbb", vector(0xFFFF, 0x0001), vector(0xFFFF, 0x0000), history="period",
         agreement=False),
    Case("rising", "zbb", vector(0x0000, 0x0000), vector(0xFFFF, 0x0001)),
    Case("rising_swapped", "zbb", vector(0x0000, 0x0000), vector(0x0001, 0xFFFF)),
    Case("falling", "zbb", vector(0xFFFF, 0x0001), vector(0xFFFF, 0x0000)),
    Case("falling_swapped", "zbb", vector(0x0001, 0xFFFF), vector(0x0001, 0xFFFE)),
    Case("reverse", "zbb", vector(0xFFFF, 0x0001), vector(0x0000, 0x0000)),
    Case("rising", "unit", vector(0x0000, 0x0000), vector(0xFFFF, 0x0001)),
    Case("rising_swapped", "unit", vector(0x0000, 0x0000), vector(0x0001, 0xFFFF)),
    Case("falling", "unit", vector(0xFFFF, 0x0001), vector(0xFFFF, 0x0000)),
    Case("falling_swapped", "unit", vector(0x0001, 0xFFFF), vector(0x0001, 0xFFFE)),
    Case("rising", "read", vector(raddr=0, words={0: 0x0000, 1: 0x0001}),
         vector(raddr=1, words={0: 0x0000, 1: 0x0001})),
    Case("falling", "read", vector(raddr=1, words={0: 0x0000, 1: 0x0001}),
         vector(raddr=0, words={0: 0x0000, 1: 0x0001})),
]

# the derate cases and the references of their stage delays
DERATE_CASES = {"alternating_falling": "falling", "review_rising": "rising", "period_rising": "rising",
                "period_falling": "falling"}


# OPENSTA
STA_SCRIPT = timing.LOAD + r"""
set report [open {%(report)s} w]
foreach query {%(queries)s} {
    lassign $query name from_edge from through start_edge start to_edge to
    set options [list -path_delay max -group_path_count 1 -endpoint_path_count 1 -${to_edge}_to [get_ports $to]]
    if {$from != "-" && $from_edge == "any"} { lappend options -from [get_ports $from] }
    if {$from != "-" && $from_edge != "any"} { lappend options -${from_edge}_from [get_ports $from] }
    foreach pin $through { lappend options -through [get_pins $pin] }
    if {$start != "-"} {
        lappend options -${start_edge}_through [get_pins $start]
    }
    set ends [find_timing_paths {*}$options]
    if {[llength $ends] == 0} {
        puts $report "nopath $name"
        continue
    }
    puts $report "path $name"
    foreach point [get_property [lindex $ends 0] points] {
        puts $report "point [get_full_name [get_property $point pin]] [get_property $point arrival]"
    }
    if {$start != "-"} {
        set pin [get_pins $start]
        puts $report "slew $start [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
    }
}
set scene [sta::cmd_scene]
foreach net [get_nets *] {
    puts $report "load [get_full_name $net] [sta::capacitance_sta_ui [$net capacitance $scene max]]"
}
puts $report "end"
close $report
"""


@dataclass
class StaPath:
    points: list                # (pin, arrival ns)
    start_slew: tuple = None    # (rise, fall) ns at a launching pin


def tcl_word(text):
    return "{" + text + "}"


def run_sta(corner, queries, folder, results=timing.RESULTS, root=ROOT):
    """{query name: StaPath} and {net: load pF} of OpenSTA on the routed block with no derate.
    queries: (name, from edge, from port, through pins, start edge, start pin or -, to edge, to port)."""
    netlist, spef, liberty = timing.netlist_path(results), timing.spef_path(results), timing.liberty_path(corner, root)
    try:
        timing.check_netlist(netlist)
        timing.check_spef(spef)
        timing.check_liberty(liberty, corner)
        timing.check_liberty(timing.settled_path(corner, root), corner, "_settled")
    except timing.TimingError as error:
        raise AgreementError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "sta.txt"
    report.unlink(missing_ok=True)
    (folder / "acc16.sdc").write_text(timing.sdc(timing.period_ns(corner), 1.0, timing.port_slew(corner)))
    words = " ".join("{" + " ".join([name, first, start, tcl_word(" ".join(through)), start_edge, pin, last, end])
                     + "}" for name, first, start, through, start_edge, pin, last, end in queries)
    (folder / "sta.tcl").write_text(STA_SCRIPT % {
        "liberty": liberty, "settled": timing.settled_path(corner, root), "netlist": netlist, "spef": spef,
        "sdc": folder / "acc16.sdc", "top": timing.TOP, "report": report, "queries": words})
    try:
        timing.sta(folder / "sta.tcl", report)
    except timing.TimingError as error:
        raise AgreementError(str(error)) from None
    return parse_sta(report)


def parse_sta(path):
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != "end":
        raise AgreementError(f"{path}: report ends without its end line")
    paths, loads, current = {}, {}, None
    for count, line in enumerate(lines[:-1], 1):
        words = line.split()
        try:
            if words[0] == "path" and len(words) == 2:
                current = paths[words[1]] = StaPath([])
            elif words[0] == "nopath" and len(words) == 2:
                raise AgreementError(f"{path}:{count}: OpenSTA finds no path for {words[1]}")
            elif words[0] == "point" and len(words) == 3 and current is not None:
                current.points.append((words[1], float(words[2])))
            elif words[0] == "slew" and len(words) == 4 and current is not None:
                current.start_slew = (float(words[2]), float(words[3]))
            elif words[0] == "load" and len(words) == 3:
                loads[words[1]] = float(words[2])
            else:
                raise ValueError
        except AgreementError:
            raise
        except (ValueError, IndexError):
            raise AgreementError(f"{path}:{count}: cannot parse '{line}'") from None
    for name, found in paths.items():
        if len(found.points) < 2:
            raise AgreementError(f"{path}: the path {name} has fewer than two points")
    return paths, loads


def sta_delay(found, start):
    """OpenSTA's delay from the launch: from the input delay (0) at a port, or from a launching pin."""
    arrivals = dict(found.points)
    origin = 0.0 if start is None else arrivals.get(start)
    if origin is None:
        raise AgreementError(f"the OpenSTA path does not pass {start}")
    return found.points[-1][1] - origin


# DECK
def spice_name(index):
    return f"n{index}"


@dataclass
class Deck:
    text: str
    nodes: dict                 # what a node stands for (port, instance:pin, net): spice node
    sources: dict = field(default_factory=dict)     # net: spice source driving it
    launch: str = ""            # source of the launch edge


def merged_nodes(net):
    """Nodes of a net joined where a resistor of zero ohm lies between them."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, ohm in net.resistors:
        if ohm == 0:
            parent[find(first)] = find(second)
    return find


def build_deck(netlist, nets, cells, path_pins, start_port, loads_pf):
    """The routed path as a netlist: every instance with a pin on a path net is drawn from its
    extracted netlist, the path nets carry their SPEF resistors and capacitors, the other inputs of
    those instances are sources and their other outputs carry the net's load from OpenSTA.
    start_port is None where the path starts at an instance pin, whose net is then a source."""
    pins_of = {}
    for instance in netlist.instances.values():
        for pin, net in instance.pins.items():
            pins_of[f"{instance.name}/{pin}"] = net
    path_nets = []
    for pin in path_pins:
        net = start_port if pin == start_port else pins_of.get(pin, pin if pin in netlist.outputs else None)
        if net is None:
            raise AgreementError(f"the path pin {pin} is on no net of the netlist")
        if net not in nets:
            raise AgreementError(f"the path net {net} has no parasitics in the SPEF")
        if net not in path_nets:
            path_nets.append(net)

    names = {}

    def node(key):
        if key not in names:
            names[key] = spice_name(len(names) + 1)
        return names[key]

    lines = ["vvdd vdd 0 {vdd}"]
    used = []
    for net_name in path_nets:
        net = nets[net_name]
        find = merged_nodes(net)
        for first, second, ohm in net.resistors:
            if ohm != 0:
                lines.append(f"r{len(lines)} {node(find(first))} {node(find(second))} {ohm:.6g}")
        for spef_node, picofarad in net.caps:
            if picofarad > 0:
                lines.append(f"c{len(lines)} {node(find(spef_node))} 0 {picofarad:.6g}p")
        for pin in net.pins:
            names[pin] = node(find(pin))
            if ":" in pin:
                instance = pin.rsplit(":", 1)[0]
                if instance not in netlist.instances:
                    raise AgreementError(f"the SPEF pin {pin} is on no instance of the netlist")
                if instance not in used:
                    used.append(instance)

    # every pin of a drawn instance off the path nets: a source where its driver is not drawn
    drivers = {}
    for name in used:
        instance = netlist.instances[name]
        for pin, net in instance.pins.items():
            if net not in path_nets and pin in cells[instance.cell].outputs:
                drivers[net] = name
    sources, lumped = {}, set()
    for name in used:
        instance = netlist.instances[name]
        cell = cells[instance.cell]
        ports = []
        for port in cell.ports:
            if port in SUPPLIES:
                ports.append("vdd" if SUPPLIES[port] == "vdd" else "0")
                continue
            net = instance.pins.get(port)
            if net is None:
                ports.append(node(f"{name}:{port}"))
                lines.append(f"c{len(lines)} {node(f'{name}:{port}')} 0 1f")
                continue
            if net in path_nets:
                ports.append(node(f"{name}:{port}"))
                continue
            ports.append(node(net))
            if net in drivers:
                if net not in lumped:
                    lumped.add(net)
                    if net not in loads_pf:
                        raise AgreementError(f"OpenSTA gives no load for net {net}")
                    lines.append(f"c{len(lines)} {node(net)} 0 {loads_pf[net]:.6g}p")
            elif net not in sources:
                sources[net] = f"v{node(net)}"
                lines.append(f"{sources[net]} {node(net)} 0 pwl(0 0 1 0)")
        lines.append(f"x{node(name)} {' '.join(ports)} {instance.cell}")

    # the start port takes the Liberty's ramp from an ideal source, as the SDC gives every input
    drawn = {netlist.instances[name].cell for name in used}
    launch = None
    if start_port is not None:
        launch = "vlaunch"
        lines.append(f"{launch} {node(start_port)} 0 pwl(0 0 1 0)")

    includes = [f".include \"{cells[cell].netlist}\"" for cell in sorted(drawn)]
    legend = [f"* {spice} {key}" for key, spice in names.items()]
    text = "\n".join(includes + legend + lines) + "\n"
    return Deck(text, names, sources, launch)


# STIMULUS
def edges(first, second, t1, t2, ramp, vdd, breakpoints=False):
    """PWL points of a source that starts at second (the DC point), goes to first at t1 and back to
    second at t2."""
    if first == second:
        return [(0.0, first * vdd), (t2 + ramp, first * vdd)]
    launch = (measured_ramp(t2, ramp, first * vdd, second * vdd) if breakpoints
              else [(t2, first * vdd), (t2 + ramp, second * vdd)])
    return [(0.0, second * vdd), (t1, second * vdd), (t1 + ramp, first * vdd)] + launch


def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


@dataclass
class Plan:
    case: Case
    corner: object
    deck: Deck
    first: dict                 # net levels before the launch
    second: dict
    launch_node: str            # the start port, or the launching pin's source
    launch_net: str             # net of the launch edge: the start port or the launching pin's net
    end: str                    # end port
    point_nodes: list           # (pin, spice node) of the OpenSTA points
    sta_ns: float
    sta_points: list            # (pin, OpenSTA arrival from the launch in ns)
    hold_ns: float
    ramp_ns: float              # 0 to 100 % of every side source's edge
    launch_ramp_ns: float       # and of the launch edge


def job(plan):
    vdd = plan.corner.vdd
    ramp, launch_ramp = plan.ramp_ns * 1e-9, plan.launch_ramp_ns * 1e-9
    t1 = max(ramp, launch_ramp)
    t2 = t1 + plan.hold_ns * 1e-9
    stop = t2 + max(WINDOW_PATHS * plan.sta_ns * 1e-9, 10 * t1)
    alters = []
    for net, source in plan.deck.sources.items():
        if plan.deck.launch is None and net == plan.launch_net:
            points = edges(plan.first[net], plan.second[net], t1, t2, launch_ramp, vdd, True)
        else:
            points = edges(plan.first[net], plan.second[net], t1, t2, ramp, vdd)
        alters.append(f"alter @{source}[pwl] = [ {pwl(points)} ]")
    if plan.deck.launch is not None:
        points = edges(plan.first[plan.launch_net], plan.second[plan.launch_net], t1, t2, launch_ramp, vdd, True)
        alters.append(f"alter @{plan.deck.launch}[pwl] = [ {pwl(points)} ]")
    traces = [plan.launch_node, plan.deck.nodes[plan.end]] + [spice for _, spice in plan.point_nodes]
    after = ["set wr_singlescale", "set wr_vecnames",
             "wrdata traces.txt " + " ".join(f"v({name})" for name in dict.fromkeys(traces))]
    # the characteriser's step cap, so that a stage sees the time steps of its Liberty arc
    cap = plan.hold_ns * 1e-9 / setup.WINDOW_STEPS
    return Job(plan.case.name, analysis=f"tran {stop / 2000:.6g} {stop:.6g} 0 {cap:.6g}", alters=alters,
               after=after, times={"t1": t1, "t2": t2, "stop": stop})


# WAVEFORMS
def read_traces(path):
    """{node: [(s, V)]} from ngspice's wrdata with one time column and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AgreementError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise AgreementError(f"{path}: no waveform")
    header = lines[0].split()
    if not header or header[0] != "time" or len(header) < 2:
        raise AgreementError(f"{path}: no header of time and nodes")
    columns = [name[2:-1] if name.startswith("v(") else name for name in header[1:]]
    traces = {name: [] for name in columns}
    for count, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise AgreementError(f"{path}:{count}: cannot read '{line}'") from None
        if len(values) != len(header):
            raise AgreementError(f"{path}:{count}: {len(values)} values where the header has {len(header)}")
        for name, value in zip(columns, values[1:]):
            traces[name].append((values[0], value))
    return traces


def last_crossing(trace, level, after):
    """Time and direction (1 rising, 0 falling) of the last crossing of level after a time; None when
    the trace does not cross it then."""
    found = None
    for (t0, v0), (t1, v1) in zip(trace, trace[1:]):
        if t1 <= after or (v0 - level) * (v1 - level) > 0 or v0 == v1:
            continue
        if (v0 - level) * (v1 - level) == 0 and v1 == level:
            continue
        found = (t0 + (level - v0) * (t1 - t0) / (v1 - v0), int(v1 > v0))
    return found


def level_at(trace, when):
    previous = trace[0]
    for point in trace:
        if point[0] >= when:
            if point[0] == previous[0]:
                return point[1]
            share = (when - previous[0]) / (point[0] - previous[0])
            return previous[1] + share * (point[1] - previous[1])
        previous = point
    return trace[-1][1]


def switched(trace, after, vdd, t2, stop, what):
    """The time of the last crossing of half VDD after the launch; fails with the levels where the
    node does not end within SWITCHED of VDD at its second level, or last crosses the other way.
    The node may still be on its way to its first level at the launch, where a chain longer than the
    hold is still rippling from the first vector."""
    at_launch, at_end = level_at(trace, t2), level_at(trace, stop)
    crossing = last_crossing(trace, THRESHOLD * vdd, t2)
    if abs(at_end - after * vdd) > SWITCHED * vdd or crossing is None or crossing[1] != after:
        raise AgreementError(f"{what} does not switch: {at_launch:.3f} V at the launch and {at_end:.3f} V at the end, "
                             f"where it must end at {after * vdd:g} V")
    return crossing[0]


@dataclass
class Result:
    case: str
    path: str
    corner: str
    sim_ns: float
    sta_ns: float
    points: list                # (pin, last crossing after the launch in ns from it or None, direction)
    sta_points: list = field(default_factory=list)      # (pin, OpenSTA arrival from the launch in ns)
    agreement: bool = True

    @property
    def error(self):
        return self.sim_ns / self.sta_ns - 1


def measure(plan, traces, times):
    vdd = plan.corner.vdd
    half = THRESHOLD * vdd
    t2, stop = times["t2"], times["stop"]
    what = f"{plan.case.path} {plan.case.name} at {plan.corner.name}"
    missing = [name for name in (plan.launch_node, plan.deck.nodes[plan.end]) if name not in traces]
    if missing:
        raise AgreementError(f"{what}: the waveforms hold no {missing[0]}")
    arrival = switched(traces[plan.deck.nodes[plan.end]], plan.second[plan.end], vdd, t2, stop, f"{what}: {plan.end}")
    launch = last_crossing(traces[plan.launch_node], half, t2)
    if plan.first[plan.launch_net] == plan.second[plan.launch_net]:
        # a case only for the stage delays: its side inputs launch it
        launch = (t2 + plan.ramp_ns * 1e-9 / 2, None)
    if launch is None:
        raise AgreementError(f"{what}: the launch does not cross half VDD")
    points = []
    for pin, spice in plan.point_nodes:
        crossing = last_crossing(traces[spice], half, t2)
        points.append((pin, None if crossing is None else (crossing[0] - launch[0]) * 1e9,
                       None if crossing is None else crossing[1]))
    return Result(plan.case.name, plan.case.path, plan.corner.name, (arrival - launch[0]) * 1e9, plan.sta_ns,
                  points, plan.sta_points, plan.case.agreement)


def simulate(plan, folder, options):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    work = job(plan)
    with Session(folder, plan.corner, plan.deck.text, options) as session:
        session.run([work])
    return measure(plan, read_traces(folder / "traces.txt"), work.times)


# STAGES AND DERATE
def stage_delays(result, cell="adder_glbb"):
    """{stage: (delay ns, direction)} of each carry stage whose CIN's last edge is followed by the
    same edge of its COUT."""
    crossing = {pin: (time, direction) for pin, time, direction in result.points if time is not None}
    found = {}
    for bit in range(16):
        cin, cout = f"slices[{bit}].{cell}/CIN", f"slices[{bit}].{cell}/COUT"
        if cin in crossing and cout in crossing:
            (t_in, d_in), (t_out, d_out) = crossing[cin], crossing[cout]
            if d_in == d_out and t_out > t_in:
                found[bit] = (t_out - t_in, d_out)
    return found


def excess(result, reference):
    """The largest share by which a stage is slower than the same stage and edge of the reference;
    (share, stage), or None where no stage matches."""
    ours, theirs = stage_delays(result), stage_delays(reference)
    worst = None
    for stage, (delay, direction) in ours.items():
        if stage in theirs and theirs[stage][1] == direction:
            share = delay / theirs[stage][0] - 1
            if worst is None or share > worst[0]:
                worst = (share, stage)
    return worst


def excesses(results, corner):
    """{derate case: (share, stage)} at a corner."""
    by_name = {result.case: result for result in results if result.path == "glbb" and result.corner == corner}
    found = {}
    for name, reference in DERATE_CASES.items():
        for needed in (name, reference):
            if needed not in by_name:
                raise AgreementError(f"no {needed} result of the GLBB chain at {corner}")
            if isinstance(by_name[needed], Failed):
                raise AgreementError(by_name[needed].reason)
        found[name] = excess(by_name[name], by_name[reference])
        if found[name] is None:
            raise AgreementError(f"{name} at {corner}: no stage has the edge of {reference}")
    return found


def derate(results, corner):
    """The larger short-history excess of the corner: (derate, case, stage)."""
    worst = None
    for name, (share, stage) in excesses(results, corner).items():
        if worst is None or share > worst[0]:
            worst = (share, name, stage)
    return 1 + max(worst[0], 0.0), worst[1], worst[2]


# PLANNING
def load_cells(root, names):
    try:
        return {name: cell_info.load(root, name) for name in names}
    except (cell_info.CellError, OSError) as error:
        raise AgreementError(str(error)) from None


def edge_word(first, second):
    if first == second:
        return None
    return "rise" if second else "fall"


def plans(corner, cases, folder, results=timing.RESULTS, root=ROOT, paths=PATHS):
    try:
        timing.check_netlist(timing.netlist_path(results))
        timing.check_spef(timing.spef_path(results))
    except timing.TimingError as error:
        raise AgreementError(str(error)) from None
    netlist = read_netlist(timing.netlist_path(results), timing.TOP)
    nets = read_spef(timing.spef_path(results))
    cells = load_cells(root, sorted({instance.cell for instance in netlist.instances.values() if instance.pins}))
    port_slew = timing.port_slew(corner.name)
    hold = {"H": setup.history_ns(), "period": timing.period_ns(corner.name)}

    levels_of, queries = {}, []
    for case in cases:
        path = paths[case.path]
        first, second = levels(netlist, cells, *case.first), levels(netlist, cells, *case.second)
        levels_of[key(case)] = (first, second)
        end = edge_word(first[path.end], second[path.end])
        if end is None:
            raise AgreementError(f"{case.path} {case.name}: the end {path.end} does not switch "
                                 f"(at {first[path.end]} before and after)")
        launch_net = path.start if case.start is None else net_of(netlist, case.start)
        begin = edge_word(first[launch_net], second[launch_net])
        if begin is None and not case.agreement and case.start is None:
            begin = "any"
        elif begin is None:
            raise AgreementError(f"{case.path} {case.name}: the launch at {case.start or path.start} does not "
                                 f"switch (at {first[launch_net]} before and after)")
        if case.start is None:
            queries.append((key(case), begin, path.start, path.through, "rise", "-", end, path.end))
        else:
            queries.append((key(case), "rise", "-", path.through, begin, case.start, end, path.end))
    found, loads = run_sta(corner.name, queries, folder / "sta", results, root)

    made = []
    for case in cases:
        path = paths[case.path]
        first, second = levels_of[key(case)]
        sta = found.get(key(case))
        if sta is None:
            raise AgreementError(f"{case.path} {case.name}: OpenSTA gives no path")
        pins = [pin for pin, _ in sta.points]
        if case.start is None:
            deck = build_deck(netlist, nets, cells, pins, path.start, loads)
            launch_net, launch_node, launch_slew = path.start, deck.nodes[path.start], port_slew
        else:
            if case.start not in pins:
                raise AgreementError(f"{case.path} {case.name}: the OpenSTA path does not pass {case.start}")
            pins = pins[pins.index(case.start):]
            deck = build_deck(netlist, nets, cells, pins[1:], None, loads)
            launch_net = net_of(netlist, case.start)
            if launch_net not in deck.sources:
                raise AgreementError(f"{case.path} {case.name}: {case.start} is driven inside the path")
            launch_node = deck.nodes[launch_net]
            if sta.start_slew is None:
                raise AgreementError(f"{case.path} {case.name}: OpenSTA gives no slew at {case.start}")
            launch_slew = sta.start_slew[0] if second[launch_net] else sta.start_slew[1]
            pins = pins[1:]
        point_nodes = [(pin, deck.nodes[pin.replace("/", ":")]) for pin in pins]
        origin = 0.0 if case.start is None else dict(sta.points)[case.start]
        sta_points = [(pin, arrival - origin) for pin, arrival in sta.points if pin in pins]
        made.append(Plan(case, corner, deck, first, second, launch_node, launch_net, path.end, point_nodes,
                         sta_delay(sta, case.start), sta_points, hold[case.history], port_slew / RAMP_SHARE,
                         launch_slew / RAMP_SHARE))
    return made


def key(case):
    return f"{case.path}_{case.name}"


def net_of(netlist, pin):
    instance, _, port = pin.rpartition("/")
    try:
        return netlist.instances[instance].pins[port]
    except KeyError:
        raise AgreementError(f"{pin}: no such pin in the routed netlist") from None


# RUN
@dataclass
class Failed:
    case: str
    path: str
    corner: str
    reason: str
    agreement: bool


def run_plan(arguments):
    """The result of one case, or what kept it from giving one where the path did not switch."""
    plan, folder, options = arguments
    try:
        return simulate(plan, folder, options)
    except AgreementError as error:
        return Failed(plan.case.name, plan.case.path, plan.corner.name, str(error), plan.case.agreement)


def study(corner_names=CORNERS, case_names=None, workers=1, work=WORK, results=timing.RESULTS, root=ROOT,
          cases=CASES, paths=PATHS):
    options = setup.spice_options()
    corners = {corner.name: corner for corner in setup.corners()}
    chosen = [case for case in cases if case_names is None or key(case) in case_names]
    unknown = sorted(set(case_names or ()) - {key(case) for case in cases})
    if unknown:
        raise AgreementError(f"no case {unknown[0]}")
    tasks = []
    for name in corner_names:
        if name not in corners:
            raise AgreementError(f"{setup.CONFIG}: no corner {name}")
        for plan in plans(corners[name], chosen, work / name, results, root, paths):
            tasks.append((plan, work / name / key(plan.case), options))
    if workers == 1:
        return [run_plan(task) for task in tasks]
    # the six-leg twin's chain takes several times as long, so its cases go first
    order = sorted(range(len(tasks)), key=lambda index: tasks[index][0].case.path != "zbb")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = dict(zip(order, pool.map(run_plan, [tasks[index] for index in order])))
    return [done[index] for index in range(len(tasks))]


def print_tables(results, corner_names):
    print("| path | case | corner | OpenSTA (ns) | ngspice (ns) | difference |")
    print("|---|---|---|---|---|---|")
    for result in results:
        if not result.agreement:
            continue
        if isinstance(result, Failed):
            print(f"| {result.path} | {result.case} | {result.corner} | | | {result.reason} |")
            continue
        print(f"| {result.path} | {result.case} | {result.corner} | {result.sta_ns:.1f} | {result.sim_ns:.1f} | "
              f"{result.error * 100:+.1f} % |")
    print()
    print("| corner | " + " | ".join(DERATE_CASES) + " | GLBB derate |")
    print("|---|" + "---|" * (len(DERATE_CASES) + 1))
    for corner in corner_names:
        names = {result.case for result in results if result.corner == corner and result.path == "glbb"}
        if not set(DERATE_CASES) | set(DERATE_CASES.values()) <= names:
            print(f"| {corner} | not all of its cases were run |")
            continue
        try:
            found = excesses(results, corner)
        except AgreementError as error:
            print(f"| {corner} | {error} |")
            continue
        cells = " | ".join(f"{share * 100:+.1f} % (stage {stage})" for share, stage in found.values())
        print(f"| {corner} | {cells} | {derate(results, corner)[0]:.3f} |")


def print_points(results):
    for result in results:
        if isinstance(result, Failed):
            continue
        print(f"\n{result.path} {result.case} at {result.corner}")
        print("| pin | OpenSTA (ns) | ngspice (ns) |")
        print("|---|---|---|")
        sta = dict(result.sta_points)
        for pin, time, _ in result.points:
            print(f"| {pin} | {sta.get(pin, float('nan')):.1f} | {'-' if time is None else f'{time:.1f}'} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nudgebody.studies.agreement")
    parser.add_argument("--corner", action="append", help="a corner of the sign-off configuration")
    parser.add_argument("--case", action="append", help="path_case, such as glbb_rising")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--points", action="store_true", help="print the arrival at every pin of each path")
    args = parser.parse_args(argv)
    corner_names = tuple(args.corner or CORNERS)
    try:
        results = study(corner_names, args.case, args.jobs)
        print_tables(results, corner_names)
        if args.points:
            print_points(results)
    except (AgreementError, RoutedError, SpiceError, timing.TimingError, setup.SetupError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for result in results:
        if result.agreement and (isinstance(result, Failed) or abs(result.error) > AGREEMENT):
            print(f"outside {AGREEMENT:.0%}: {result.path} {result.case} at {result.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
