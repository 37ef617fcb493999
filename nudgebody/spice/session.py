"""One ngspice process in pipe mode: the models and netlists are read once, and each job changes
parameters with alterparam and reset before its analysis."""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .models import library

MARK = "@@"
DONE = "@@done"
OP_BEGIN = "@@op"
OP_END = "@@opend"
RAIL_MARGIN = 0.05              # V a node may lie outside 0..vdd at an operating point


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Job:
    name: str
    params: dict = field(default_factory=dict)
    analysis: str = ""                   # "op" or a tran line
    measures: list = field(default_factory=list)   # (key, ngspice measure or let expression)
    alters: list = field(default_factory=list)     # alter commands, which need no reset
    times: dict = field(default_factory=dict)      # marks of the stimulus, in s
    after: list = field(default_factory=list)      # commands run after the analysis, such as wrdata

    def commands(self):
        lines = [f"alterparam {key} = {value:.6g}" if isinstance(value, float) else f"alterparam {key} = {value}"
                 for key, value in self.params.items()]
        if self.params:
            lines.append("reset")
        lines += self.alters
        # every analysis starts from a checked operating point; a tran's own is the same solution
        if self.analysis == "op" or self.analysis.startswith("tran"):
            lines += ["op", f"echo {OP_BEGIN} {self.name}", "print all", f"echo {OP_END}"]
        if self.analysis != "op":
            lines.append(self.analysis)
        lines += self.after
        for key, text in self.measures:
            if text.startswith("let "):
                lines.append(f"let {key} = {text[4:]}")
            else:
                lines.append(f"meas {text.format(key=key)}")
            lines.append(f"echo {MARK} {self.name} {key} $&{key}")
        lines.append("destroy all")
        return lines


def deck_header(corner, options="gmin=1e-18"):
    return (f"* nudgebody session, corner {corner.name}\n"
            f".lib \"{library(corner.process)}\" {corner.process}\n"
            f".temp {corner.temp:g}\n"
            f".option {options}\n"
            f".param vdd = {corner.vdd:g}\n")


def parse(text, jobs):
    """Results of every job from a session's output; a missing or unreadable value fails."""
    wanted = {(job.name, key) for job in jobs for key, _ in job.measures}
    found = {}
    for line in text.splitlines():
        if not line.startswith(MARK + " "):
            continue
        words = line.split()
        if len(words) < 3:
            raise SpiceError(f"garbled result line {line!r}")
        name, key = words[1], words[2]
        if len(words) != 4:
            raise SpiceError(f"job {name}: no value for {key} (ngspice: {_error_near(text, name)})")
        try:
            value = float(words[3])
        except ValueError:
            raise SpiceError(f"job {name}: {key} is {words[3]!r}, not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"job {name}: {key} is {words[3]}")
        found[(name, key)] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise SpiceError(f"{len(missing)} results missing, first {missing[0][0]} {missing[0][1]}")
    results = {}
    for (name, key), value in found.items():
        results.setdefault(name, {})[key] = value
    return results


def check_operating_point(text, name, vdd, margin=RAIL_MARGIN):
    """Fails when the operating point printed for job name puts a node outside the rails."""
    match = re.search(rf"^{OP_BEGIN} {re.escape(name)}$(.*?)^{OP_END}$", text, re.S | re.M)
    if not match:
        raise SpiceError(f"job {name}: no operating point (ngspice: {_error_near(text, name)})")
    nodes = 0
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].endswith(":") or line.startswith(("ngspice", "Doing", "Using", "No. of")):
            continue
        if len(words) != 3 or words[1] != "=":
            raise SpiceError(f"job {name}: cannot read operating point line {line!r}")
        node = words[0]
        if node.endswith("#branch") or node.startswith("@"):
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise SpiceError(f"job {name}: operating point of {node} is {words[2]!r}") from None
        if not math.isfinite(value) or value < -margin or value > vdd + margin:
            raise SpiceError(f"job {name}: operating point puts {node} at {value:.4g} V, outside the rails "
                             f"0 to {vdd:g} V by more than {margin * 1000:g} mV")
        nodes += 1
    if not nodes:
        raise SpiceError(f"job {name}: operating point lists no node")


def _error_near(text, name):
    errors = re.findall(r"^(?:Error|.*failed!).*$", text, re.M)
    return errors[-1].strip() if errors else "no error text"


class Session:
    def __init__(self, folder, corner, netlist, options="gmin=1e-18"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        deck = self.folder / "session.sp"
        deck.write_text(deck_header(corner, options) + netlist + ".end\n")
        self.log = open(self.folder / "session.log", "w")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1, env=env)
        self.transients = 0
        try:
            self._send(["set num_threads=1", "source session.sp"])
        except BaseException:
            self.close()
            raise

    def _send(self, lines):
        self.process.stdin.write("\n".join(lines + [f"echo {DONE}"]) + "\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("\n".join(out) + "\n")
                raise SpiceError(f"{self.folder}: ngspice ended early; see session.log")
            if line.strip() == DONE:
                break
            out.append(line.rstrip("\n"))
        text = "\n".join(out)
        self.log.write(text + "\n")
        failed = re.search(r"^Error: .*(?:could not find|unknown|syntax|circuit not parsed).*$", text, re.M | re.I)
        if failed:
            raise SpiceError(f"{self.folder}: {failed.group(0).strip()}")
        return text

    def run(self, jobs):
        # one job at a time, so that neither pipe fills while the other side waits
        texts = []
        for job in jobs:
            text = self._send(job.commands())
            if job.analysis == "op" or job.analysis.startswith("tran"):
                check_operating_point(text, job.name, self.corner.vdd)
            texts.append(text)
        self.transients += sum(job.analysis.startswith("tran") for job in jobs)
        return parse("\n".join(texts), jobs)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
