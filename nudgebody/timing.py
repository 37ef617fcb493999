import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "block" / "results"
WORK = ROOT / "build" / "timing"
GRID = ROOT / "lib" / "grid.toml"
PENDING = ROOT / "signoff" / "pending"
TOP = "acc16"

CORNERS = ("tt_027C_0v30", "ss_027C_0v30", "tt_027C_0v50")
# FO4 of nb_inv_1 in ns, python -m nudgebody.studies.fo4 on the sizing landing's inverter
FO4_NS = {"tt_027C_0v30": 3204, "ss_027C_0v30": 13700, "tt_027C_0v50": 169}
PERIOD_FO4 = 80
LONGEST_FO4 = 160
# The late derate of the GLBB cells at each corner: one plus the largest short-history excess of a
# stage of the GLBB carry chain (python -m nudgebody.studies.agreement on the timing study's landing,
# doc/timing.md). The adder's figure is taken for nb_aoi22_glbb_1 too, which was not measured.
GLBB_DERATE = {"tt_027C_0v30": 2.925, "ss_027C_0v30": 1.199, "tt_027C_0v50": 1.540}
GLBB_CELLS = ("nb_fa_glbb_1", "nb_aoi22_glbb_1")
# bits of the operand x, each timed from its port to the D of its master latch
OPERAND_BITS = 16
# The block's inputs are taken as driven by the library's strongest buffer, so that no port pin
# has the ideal zero slew that lies under every slew index
PORT_DRIVER = ("nb_buf_8", "X")

# A tie has no timing arc, so the pins it holds show a slew of zero; they never switch and are not judged
CONSTANT_CELLS = ("nb_tie_1",)

# rows of signoff/pending that hold a known failure of these checks
TIMING_ROW = "block:acc16"
GRID_ROW = "views:grid_check"


class TimingError(Exception):
    pass


def netlist_path(results=RESULTS):
    return results / "6_final.v"


def spef_path(results=RESULTS):
    return results / "6_final.spef"


def liberty_path(corner, root=ROOT):
    return root / "lib" / f"nudgebody__{corner}.lib"


def settled_path(corner, root=ROOT):
    """The GLBB cells' tables after an unbounded history, which min-delay checks read."""
    return root / "lib" / f"nudgebody__{corner}_settled.lib"


# INPUT CHECKS
def check_netlist(path, top=TOP):
    if not path.is_file():
        raise TimingError(f"{path}: routed netlist is missing (make block writes it)")
    if not re.search(rf"^\s*module\s+{re.escape(top)}\b", path.read_text(errors="replace"), re.M):
        raise TimingError(f"{path}: no module {top} in the netlist")


def check_spef(path):
    if not path.is_file():
        raise TimingError(f"{path}: SPEF is missing (make block writes it)")
    text = path.read_text(errors="replace")
    if not text.startswith("*SPEF"):
        raise TimingError(f"{path}: not a SPEF file (no *SPEF header)")
    if "*D_NET" not in text:
        raise TimingError(f"{path}: SPEF holds no *D_NET")


def check_liberty(path, corner, suffix=""):
    if not path.is_file():
        raise TimingError(f"{path}: Liberty of {corner} is missing")
    name = f"nudgebody__{corner}{suffix}"
    if not re.search(rf"^\s*library\s*\(\s*\"?{name}\"?\s*\)", path.read_text(errors="replace"), re.M):
        raise TimingError(f"{path}: no library {name}")


def read_grid(path=GRID):
    """Slew index of each corner and load index of each cell output, from lib/grid.toml."""
    if not path.is_file():
        raise TimingError(f"{path}: index grid is missing")
    try:
        grid = tomllib.loads(path.read_text())
        slews = {corner: [float(value) for value in grid[corner]["slews_ns"]] for corner in CORNERS}
        loads = {f"{cell}.{port}": [float(value) for value in points]
                 for cell, ports in grid["loads_ff"].items() for port, points in ports.items()}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TimingError(f"{path}: cannot read the index grid: {error}") from None
    return slews, loads


# CONSTRAINTS
def period_ns(corner, fo4=PERIOD_FO4):
    return fo4 * FO4_NS[corner]


def port_slew(corner, grid=GRID):
    """The first slew of the corner's index, in ns."""
    slews, _ = read_grid(grid)
    return slews[corner][0]


def sdc(period, derate, slew=None):
    """With a slew every input is an ideal ramp of that slew, in place of the port driver."""
    inputs = (f"set_driving_cell -lib_cell {PORT_DRIVER[0]} -pin {PORT_DRIVER[1]} [all_inputs]" if slew is None
              else f"set_input_transition {slew:g} [all_inputs]")
    cells = " ".join(f"*/{cell}" for cell in GLBB_CELLS)
    return "\n".join([
        f"create_clock -name clk -period {period:g} [get_ports clk]",
        "set_propagated_clock [get_clocks clk]",
        "",
        "set inputs [delete_from_list [all_inputs] [get_ports clk]]",
        "set_input_delay 0 -clock clk $inputs",
        "set_output_delay 0 -clock clk [all_outputs]",
        inputs,
        "",
        f"set glbb_derate {derate:g}",
        f"set_timing_derate -late -cell_delay $glbb_derate [get_lib_cells {{{cells}}}]",
        "",
    ])


LOAD = r"""
proc stop {file message} {
    puts "error {$file} [string map {"\n" " "} $message]"
    exit 1
}

if {[catch {read_liberty {%(liberty)s}} message]} { stop {%(liberty)s} $message }
if {[catch {read_liberty -min {%(settled)s}} message]} { stop {%(settled)s} $message }
if {[catch {read_verilog {%(netlist)s}} message]} { stop {%(netlist)s} $message }
if {[catch {link_design %(top)s} message]} { stop {%(netlist)s} $message }
if {[catch {read_spef {%(spef)s}} message]} { stop {%(spef)s} $message }
if {[catch {read_sdc {%(sdc)s}} message]} { stop {%(sdc)s} $message }
"""

SCRIPT = LOAD + r"""
set report [open {%(report)s} w]
puts $report "corner %(corner)s %(period)s %(derate)s"

# Unconnected and internal pins give the net NULL
proc net_of {pin} {
    set net [get_nets -quiet -of_objects $pin]
    if {$net == "NULL"} { return "" }
    return $net
}

# PARASITICS
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\n"] {
    if {[regexp {^\s+(\S+)$} $line -> name]} {
        set pin [get_pins -quiet $name]
        set connected [expr {$pin != "" && [net_of $pin] != ""}]
        puts $report "unannotated $name $connected"
    }
}

# SETUP AND HOLD
proc net_driver {net} {
    foreach pin [get_pins -of_objects $net] {
        if {[get_property $pin direction] == "output"} {
            return [get_property [get_cells -of_objects $pin] ref_name]
        }
    }
    return "-"
}

# A port is no instance's pin, and OpenSTA crashes when asked for its cell
proc gate_driver {pin} {
    if {[string first / [get_full_name $pin]] < 0} { return "-" }
    set instance [get_cells -of_objects $pin]
    foreach other [get_pins -of_objects $instance] {
        if {[get_property $other lib_pin_name] != "GATE"} { continue }
        set net [net_of $other]
        if {$net == ""} { return "-" }
        return [net_driver $net]
    }
    return "-"
}

proc gate_pin {pin} {
    set instance [get_cells -of_objects $pin]
    foreach other [get_pins -of_objects $instance] {
        if {[get_property $other lib_pin_name] == "GATE"} { return $other }
    }
}

# Every report_checks frees the path ends of find_timing_paths, so the latch endpoints are kept by
# name and their borrowing is asked for once the list is written
set latches {}
set pairs {}
foreach {kind min_max} {setup max hold min} {
    foreach end [find_timing_paths -path_delay $min_max -group_path_count 1000000 -endpoint_path_count 1] {
        set start [get_property $end startpoint]
        set stop [get_property $end endpoint]
        set start_driver [gate_driver $start]
        set stop_driver [gate_driver $stop]
        puts $report "check $kind [get_property $end slack] [get_full_name $start] [get_full_name $stop] $start_driver $stop_driver"
        if {$kind == "setup" && [$end is_latch_check]} { lappend latches $stop }
        if {$kind == "hold" && $start_driver != "-" && $stop_driver != "-"} { lappend pairs [list $start $stop] }
    }
}
foreach stop $latches {
    sta::redirect_string_begin
    report_checks -path_delay max -to $stop -format full
    set text [sta::redirect_string_end]
    if {[regexp {max time borrow\s+(-?[0-9.]+)} $text -> most] && [regexp {actual time borrow\s+(-?[0-9.]+)} $text -> actual]} {
        puts $report "borrow [get_full_name $stop] $most $actual"
    } else {
        puts $report "borrow [get_full_name $stop] unread unread"
    }
}
foreach pair $pairs {
    lassign $pair start stop
    set opens [get_property [gate_pin $start] arrival_min_rise]
    set closes [get_property [gate_pin $stop] arrival_max_fall]
    puts $report "gates [get_full_name $stop] $opens $closes"
}

# OPERAND TO MASTER ROW
for {set bit 0} {$bit < %(bits)s} {incr bit} {
    set master [get_cells -quiet "master\\\[$bit\\\]\$_DLATCH_P_"]
    if {$master == ""} { puts $report "operand $bit none"; continue }
    set path [find_timing_paths -path_delay min -from [get_ports "x\[$bit\]"] -to [get_pins -of_objects $master -filter "lib_pin_name == D"]]
    if {[llength $path] != 1} { puts $report "operand $bit none"; continue }
    puts $report "operand $bit [get_property $path slack]"
}

# SLEWS AND LOADS
set scene [sta::cmd_scene]
foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    foreach pin [get_pins -of_objects $instance] {
        set net [net_of $pin]
        if {$net == ""} { continue }
        set name [get_full_name $pin]
        set port [get_property $pin lib_pin_name]
        switch [get_property $pin direction] {
            input {
                puts $report "slew $name $cell $port [net_driver $net] [get_property $pin slew_max_rise] [get_property $pin slew_max_fall] [get_property $pin slew_min_rise] [get_property $pin slew_min_fall]"
            }
            output {
                puts $report "load $name $cell $port [sta::capacitance_sta_ui [$net capacitance $scene max]]"
            }
        }
    }
}
foreach port [all_inputs] {
    set net [get_nets -quiet [get_full_name $port]]
    if {$net == ""} { continue }
    puts $report "load [get_full_name $port] %(driver)s [sta::capacitance_sta_ui [$net capacitance $scene max]]"
}

puts $report "end"
close $report
"""


# REPORT
@dataclass
class Check:
    kind: str           # setup or hold
    slack: float
    start: str
    end: str
    start_gate: str     # cell driving the startpoint latch's GATE, or -
    end_gate: str


@dataclass
class Report:
    corner: str
    period: float
    derate: float
    unannotated: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    borrows: dict = field(default_factory=dict)     # endpoint: (max borrow, actual borrow)
    gates: dict = field(default_factory=dict)       # hold endpoint: (start GATE opens, end GATE closes)
    operands: dict = field(default_factory=dict)    # bit: hold slack from x[bit] to its master latch's D
    slews: list = field(default_factory=list)       # (pin, cell, port, driver, [max rise, max fall], [min rise, min fall])
    loads: list = field(default_factory=list)       # (pin, cell, port, fF)


def number(text, path, count):
    try:
        return float(text)
    except ValueError:
        raise TimingError(f"{path}:{count}: '{text}' is not a number") from None


def parse_report(path):
    if not path.is_file():
        raise TimingError(f"{path}: OpenSTA report is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("corner "):
        raise TimingError(f"{path}:1: no corner line")
    if lines[-1] != "end":
        raise TimingError(f"{path}: report ends without its end line")
    shapes = {"corner": 4, "unannotated": 3, "check": 7, "borrow": 4, "gates": 4, "operand": 3, "slew": 9, "load": 5,
              "end": 1}
    report = None
    for count, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] not in shapes or len(words) != shapes[words[0]]:
            raise TimingError(f"{path}:{count}: cannot parse '{line}'")
        tag = words[0]
        if tag == "corner":
            report = Report(words[1], number(words[2], path, count), number(words[3], path, count))
        elif tag == "unannotated":
            report.unannotated.append((words[1], words[2] == "1"))
        elif tag == "check":
            if words[1] not in ("setup", "hold"):
                raise TimingError(f"{path}:{count}: cannot parse '{line}'")
            report.checks.append(Check(words[1], number(words[2], path, count), words[3], words[4], words[5], words[6]))
        elif tag == "borrow":
            if words[2] == "unread":
                raise TimingError(f"{path}:{count}: OpenSTA gave no time borrowing figures for {words[1]}")
            report.borrows[words[1]] = (number(words[2], path, count), number(words[3], path, count))
        elif tag == "gates":
            report.gates[words[1]] = (number(words[2], path, count), number(words[3], path, count))
        elif tag == "operand":
            if words[2] == "none":
                raise TimingError(f"{path}:{count}: no hold path from x[{words[1]}] to the D of master[{words[1]}]")
            report.operands[int(number(words[1], path, count))] = number(words[2], path, count)
        elif tag == "slew":
            values = [number(word, path, count) for word in words[5:]]
            report.slews.append((words[1], words[2], words[3], words[4], values[:2], values[2:]))
        elif tag == "load":
            report.loads.append((words[1], words[2], words[3], number(words[4], path, count)))
    return report


# RESULTS
def least(items, key):
    """The item with the least key; the first of equals."""
    found = None
    for item in items:
        if found is None or key(item) < key(found):
            found = item
    return found


def is_race(check):
    """A hold check at a word latch launched from the master row: the master latch's GATE comes from
    nb_inv_4 and the word latch's from the gated clock's nb_buf_8."""
    return check.kind == "hold" and check.start_gate == "nb_inv_4" and check.end_gate == "nb_buf_8"


@dataclass
class Summary:
    corner: str
    period: float
    derate: float
    setup: Check          # least slack as OpenSTA gives it, 0 at a latch that borrows
    closing: tuple        # (endpoint, ns) least margin to the edge that closes the capturing latch
    hold: Check
    race: Check
    overlap: float        # word GATE closing less master GATE opening on the race path
    operand: tuple        # (bit, ns) least hold slack from an operand port to its master latch


def closing_margin(check, borrows):
    """Setup margin of an endpoint to the edge at which it fails: for a latch, its slack plus the
    borrow it has left, so the margin runs to the closing edge."""
    if check.end in borrows:
        most, actual = borrows[check.end]
        return check.slack + most - actual
    return check.slack


def summarise(report, path):
    if not report.checks:
        raise TimingError(f"{path}: no setup or hold check in the report")
    setups = [check for check in report.checks if check.kind == "setup"]
    holds = [check for check in report.checks if check.kind == "hold"]
    races = [check for check in holds if is_race(check)]
    if not setups or not holds:
        raise TimingError(f"{path}: the report holds no {'setup' if not setups else 'hold'} check")
    if not races:
        raise TimingError(f"{path}: no hold check from the master row to a word latch")
    if sorted(report.operands) != list(range(OPERAND_BITS)):
        raise TimingError(f"{path}: the report holds no operand hold path for every bit of x")

    margins = [(check.end, closing_margin(check, report.borrows)) for check in setups]
    race = least(races, lambda check: check.slack)
    if race.end not in report.gates:
        raise TimingError(f"{path}: no GATE arrivals for the race endpoint {race.end}")
    opens, closes = report.gates[race.end]
    return Summary(report.corner, report.period, report.derate, least(setups, lambda check: check.slack),
                   least(margins, lambda item: item[1]), least(holds, lambda check: check.slack), race,
                   closes - opens, least(sorted(report.operands.items()), lambda item: item[1]))


def setup_met(summary):
    return summary.setup.slack >= 0 and summary.closing[1] >= 0


def hold_met(summary):
    return summary.hold.slack >= 0 and summary.race.slack >= 0 and summary.operand[1] >= 0


def grid_misses(report, slew_index, load_index):
    """Pins whose slew lies outside the corner's slew index, or whose load lies over the top of their
    output's load index: (pin, what, value, limit)."""
    misses = []
    low, high = min(slew_index), max(slew_index)
    for pin, cell, port, driver, latest, earliest in report.slews:
        if driver in CONSTANT_CELLS:
            continue
        slowest, fastest = max(latest), min(earliest)
        if slowest > high:
            misses.append((pin, "slew over the index", slowest, high))
        if fastest < low:
            misses.append((pin, "slew under the index", fastest, low))
    for pin, cell, port, load in report.loads:
        key = f"{cell}.{port}"
        if key not in load_index:
            raise TimingError(f"{GRID}: no load index for {key} (pin {pin})")
        top = max(load_index[key])
        if load > top:
            misses.append((pin, "load over the index", load, top))
    return misses


# RUN
def sta(script, report):
    """Runs OpenSTA on a script beside its log; on a file it cannot read, or a stop, the report is
    removed and the error names the file."""
    log = script.parent / "sta.log"
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    except FileNotFoundError:
        raise TimingError("sta: OpenSTA is not on PATH") from None
    log.write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        found = re.match(r"error \{(.*?)\} (.*)", line)
        if found:
            report.unlink(missing_ok=True)
            raise TimingError(f"{found.group(1)}: OpenSTA cannot read it: {found.group(2)}")
    if run.returncode != 0 or not report.is_file():
        report.unlink(missing_ok=True)
        raise TimingError(f"{log}: OpenSTA stopped (exit {run.returncode})")


def run_sta(corner, period, derate=None, results=RESULTS, work=WORK, root=ROOT):
    netlist, spef, liberty = netlist_path(results), spef_path(results), liberty_path(corner, root)
    settled = settled_path(corner, root)
    check_netlist(netlist)
    check_spef(spef)
    check_liberty(liberty, corner)
    check_liberty(settled, corner, "_settled")
    if derate is None and corner not in GLBB_DERATE:
        raise TimingError(f"no GLBB derate is set for {corner}")
    derate = GLBB_DERATE[corner] if derate is None else derate

    folder = work / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    report = folder / "report.txt"
    (folder / f"{TOP}.sdc").write_text(sdc(period, derate))
    (folder / "run.tcl").write_text(SCRIPT % {
        "liberty": liberty, "settled": settled, "netlist": netlist, "spef": spef, "sdc": folder / f"{TOP}.sdc", "top": TOP,
        "report": report, "corner": corner, "period": f"{period:g}", "derate": f"{derate:g}",
        "driver": " ".join(PORT_DRIVER), "bits": OPERAND_BITS})
    sta(folder / "run.tcl", report)
    try:
        parsed = parse_report(report)
    except TimingError:
        report.rename(folder / "report.unparsed.txt")
        raise
    connected = [pin for pin, wired in parsed.unannotated if wired]
    if connected:
        report.unlink()
        raise TimingError(f"{spef}: leaves {len(connected)} driven nets without parasitics ({', '.join(connected[:5])})")
    return parsed


def time_corner(corner, derate=None, results=RESULTS, work=WORK, root=ROOT):
    """Setup and hold at 80 FO4, or at the first longer period in steps of 10 FO4 that meets setup."""
    fo4 = PERIOD_FO4
    while True:
        report = run_sta(corner, period_ns(corner, fo4), derate, results, work, root)
        summary = summarise(report, work / corner / "report.txt")
        if setup_met(summary) or fo4 >= LONGEST_FO4:
            return report, summary
        fo4 += 10


def listed(row, pending=PENDING):
    if not pending.is_file():
        raise TimingError(f"{pending}: pending list is missing")
    return any(line.split()[:1] == [row] for line in pending.read_text().splitlines())


def print_tables(summaries, misses):
    print("| corner | period (ns) | GLBB derate | setup slack (ns) | margin to the closing edge (ns) | "
          "hold slack (ns) | race hold slack (ns) | word closes after master opens (ns) | "
          "least x to master hold slack (ns) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for summary in summaries:
        print(f"| {summary.corner} | {summary.period:g} ({summary.period / FO4_NS[summary.corner]:g} FO4) | "
              f"{summary.derate:g} | {summary.setup.slack:.1f} at {summary.setup.end} | "
              f"{summary.closing[1]:.1f} at {summary.closing[0]} | {summary.hold.slack:.1f} at {summary.hold.end} | "
              f"{summary.race.slack:.1f}, {summary.race.start} to {summary.race.end} | {summary.overlap:.1f} | "
              f"{summary.operand[1]:.1f}, x[{summary.operand[0]}] |")
    print()
    for corner, found in misses.items():
        print(f"grid {corner}: {len(found)} pins outside the index")
        for pin, what, value, limit in found:
            print(f"  {pin}: {what}, {value:.1f} against {limit:g}")


def main(argv=()):
    try:
        slews, loads = read_grid()
        summaries, misses = [], {}
        for corner in CORNERS:
            report, summary = time_corner(corner)
            summaries.append(summary)
            misses[corner] = grid_misses(report, slews[corner], loads)
        print_tables(summaries, misses)

        failed = []
        timing_met = all(setup_met(summary) and hold_met(summary) for summary in summaries)
        grid_met = not any(misses.values())
        for met, row, name in ((timing_met, TIMING_ROW, "setup and hold"), (grid_met, GRID_ROW, "grid test")):
            if met:
                print(f"{name}: PASS")
            elif listed(row):
                print(f"{name}: FAIL, listed in signoff/pending as {row}")
            else:
                print(f"{name}: FAIL")
                failed.append(name)
    except TimingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
