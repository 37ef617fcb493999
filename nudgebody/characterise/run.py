"""Characterisation of the library at one corner, in one ngspice session."""

import itertools
import json
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from ..spice.session import Session
from . import body, sequential, setup
from .cells import NETLISTS, load
from .fixture import END_SHARE, Edge, leakage_job, measured_edge, netlist, swing_keys, transition_job


@dataclass(frozen=True)
class Candidate:
    """One input edge, with its side inputs, that moves one output."""
    pin: str
    before: int
    side: tuple          # (pin, level) pairs
    output: str
    rises: bool

    @property
    def key(self):
        return (self.pin, self.output, "rise" if self.rises else "fall")

    @property
    def name(self):
        side = "".join(f"{p}{v}" for p, v in self.side)
        return f"{self.pin}{'r' if not self.before else 'f'}_{side}_{self.output}"


def candidates(cell):
    found = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            for before in (0, 1):
                start = dict(side, **{pin: before})
                end = dict(side, **{pin: 1 - before})
                for output in cell.outputs:
                    old, new = cell.evaluate(output, start), cell.evaluate(output, end)
                    if old != new:
                        found.append(Candidate(pin, before, tuple(sorted(side.items())), output, new == 1))
    return found


def slowest(delays):
    """The slowest candidate of every arc key; ties go to the first in name order."""
    chosen = {}
    for candidate in sorted(delays, key=lambda c: c.name):
        key = candidate.key
        if key not in chosen or delays[candidate] > delays[chosen[key]]:
            chosen[key] = candidate
    return chosen


def pick_point(runs, point, output):
    """The candidates of the slowest delay and of the slowest slew at one grid point."""
    delays = {c: runs[c][f"{point}_{c.name}"][f"delay_{output}"] for c in runs}
    slews = {c: runs[c][f"{point}_{c.name}"][f"slew_{output}"] for c in runs}
    (by_delay,), (by_slew,) = slowest(delays).values(), slowest(slews).values()
    return by_delay, by_slew


def sense(cell, pin, output):
    directions = {c.before != c.rises for c in candidates(cell) if c.pin == pin and c.output == output}
    if directions == {True}:
        return "positive_unate"
    if directions == {False}:
        return "negative_unate"
    return "non_unate"


def _edge(cell, candidate):
    return Edge(cell, candidate.pin, candidate.before, dict(candidate.side))


def _moved_outputs(cell, candidate):
    """[(output, rises)] of every output that the candidate's edge moves."""
    start = dict(candidate.side, **{candidate.pin: candidate.before})
    end = dict(candidate.side, **{candidate.pin: 1 - candidate.before})
    return [(o, cell.evaluate(o, end) > cell.evaluate(o, start)) for o in cell.outputs
            if cell.evaluate(o, end) != cell.evaluate(o, start)]


def body_edges(cell):
    """For each input pin and direction, the edge that moves the most outputs, ties to the first in
    name order: the edges on which a GLBB cell's body nets are timed."""
    chosen = {}
    for candidate in sorted(candidates(cell), key=lambda c: c.name):
        key = (candidate.pin, candidate.before)
        moved = len(_moved_outputs(cell, candidate))
        if key not in chosen or moved > len(_moved_outputs(cell, chosen[key])):
            chosen[key] = candidate
    return {c.name.rsplit("_", 1)[0]: _edge(cell, c) for c in chosen.values()}


def end_power(values, window, vdd):
    """Supply power over the last END_SHARE of a window of window s."""
    return -values["charge_end"] / (END_SHARE * window) * vdd


def load_energy(loads_ff, rising, vdd, values=None):
    """Supply energy put on the load of every output in rising, in J: C V squared, or with values of a
    switching window, C times the swing that the output made by the end of the window times VDD. An
    output that is within SETTLED of its rail there has drawn only that share of C V squared."""
    if values is None:
        return sum(loads_ff[o] * 1e-15 * vdd * vdd for o in rising)
    return sum(loads_ff[o] * 1e-15 * vdd * (values[swing_keys(o)[1]] - values[swing_keys(o)[0]]) for o in rising)


def internal_energy(values, edge_time, power, charged, vdd):
    """Supply energy up to the end of the switching, less power over that time and charged, in J."""
    return -values["charge_switching"] * vdd - power * (values["switched"] - edge_time) - charged


def _state_name(state):
    return ",".join(f"{pin}={value}" for pin, value in state.items())


def characterise(root, corner, grid, history_ns, folder, names, options, netlists=NETLISTS, pins=None,
                 settled=False):
    """All figures of the named cells at one corner, or of the arcs and capacitances of the input
    pins given; returns a JSON-ready dictionary. Settled, only the side-state tables of the
    combinational cells, each edge from the operating point of its before state."""
    started = time.time()
    cells = [load(root, name, netlists) for name in names]
    logic = [cell for cell in cells if cell.outputs]
    vdd = corner.vdd
    centre_slew = grid.slews_ns[setup.CENTRE[0]]
    default_load = setup.FIRST_LOAD_FF
    result = {"corner": asdict(corner), "history_ns": history_ns, "options": options, "netlists": str(netlists),
              "grid": asdict(grid), "cells": {}}

    def index(cell, output):
        return grid.loads(cell.name, output)

    def loads(cell, candidate, load_ff):
        """Every output of the cell at the first point of its own index, the candidate's at load_ff."""
        return dict({o: index(cell, o)[0] for o in cell.outputs}, **{candidate.output: load_ff})

    # The measured edge starts H after the opposite edge has ended, so that from 50 % to 50 % the two
    # are H and one ramp apart, as in signoff's re-simulation. At the slowest SS slews the fastest side
    # states of a GLBB cell moved by over 5 % between that spacing and H alone.
    def job(name, cell, candidate, slew, load_ff, measures, window_ns=None):
        step_ns = None if window_ns is None else window_ns / body.ENERGY_STEPS
        return transition_job(name, cells, _edge(cell, candidate), corner, slew, loads(cell, candidate, load_ff),
                              default_load, history_ns, setup.WINDOW_STEPS, measures, window_ns, step_ns,
                              after_ramp=True, settled=settled)

    def measures(cell, candidate):
        return [("delay", candidate.output, candidate.rises), ("slew", candidate.output, candidate.rises),
                ("switching", _moved_outputs(cell, candidate))]

    def charged(cell, candidate, load_ff, values=None):
        """Supply energy on the rising outputs' loads, over a switching window when values are its."""
        rising = [o for o, rises in _moved_outputs(cell, candidate) if rises]
        return load_energy(loads(cell, candidate, load_ff), rising, vdd, values)

    def grid_jobs(cell, candidate, skipped=()):
        """The candidate's jobs at every grid point but those skipped."""
        return [job(f"g{i}{j}_{candidate.name}", cell, candidate, slew, load_ff, measures(cell, candidate))
                for i, slew in enumerate(grid.slews_ns) for j, load_ff in enumerate(index(cell, candidate.output))
                if (i, j) not in skipped]

    def state_tables(cell, runs):
        """The delay and slew tables of each candidate's side state, from its runs on the whole grid."""
        tables = {}
        for candidate, values in sorted(runs.items(), key=lambda item: item[0].name):
            out = candidate.output.lower()
            points = range(len(index(cell, candidate.output)))
            tables[candidate.name] = {
                "pin": candidate.pin, "output": candidate.output, "rises": candidate.rises,
                "before": candidate.before, "side": [list(pair) for pair in candidate.side],
                "delay_ns": [[values[f"g{i}{j}_{candidate.name}"][f"delay_{out}"] * 1e9 for j in points]
                             for i in range(len(grid.slews_ns))],
                "slew_ns": [[values[f"g{i}{j}_{candidate.name}"][f"slew_{out}"] * 1e9 for j in points]
                            for i in range(len(grid.slews_ns))]}
        return tables

    def edge_time(slew_ns):
        return measured_edge(slew_ns, history_ns, after_ramp=True)

    with Session(folder, corner, netlist(cells, default_load), options) as session:
        for cell in logic:
            if settled:
                if cell.kind != "combinational":
                    raise ValueError(f"{cell.name}: only a combinational cell has settled tables")
                chosen = [c for c in candidates(cell) if pins is None or c.pin in pins]
                runs = {c: session.run(grid_jobs(cell, c)) for c in sorted(chosen, key=lambda c: c.name)}
                result["cells"][cell.name] = {"states": state_tables(cell, runs)}
                continue
            if cell.kind != "combinational":
                result["cells"][cell.name] = sequential.characterise_cell(session, cells, cell, corner, grid,
                                                                          history_ns)
                continue
            entry = result["cells"].setdefault(cell.name, {})

            # LEAKAGE
            states = list(cell.states())
            jobs = [leakage_job(f"leak{k}", cells, cell, s, corner) for k, s in enumerate(states)]
            found = session.run(jobs)
            entry["leakage_w"] = {_state_name(s): found[f"leak{k}"]["leakage_w"] for k, s in enumerate(states)}

            # SLOWEST SIDE STATES AT THE SEARCH POINTS
            options_found = [c for c in candidates(cell) if pins is None or c.pin in pins]
            jobs = [job(f"g{i}{j}_{c.name}", cell, c, grid.slews_ns[i], index(cell, c.output)[j], measures(cell, c))
                    for c in options_found for i, j in grid.search_points()]
            found = session.run(jobs)
            winners = {}
            entry["search"] = {}
            for i, j in grid.search_points():
                delays = {c: found[f"g{i}{j}_{c.name}"][f"delay_{c.output.lower()}"] for c in options_found}
                slews = {c: found[f"g{i}{j}_{c.name}"][f"slew_{c.output.lower()}"] for c in options_found}
                for figure in (delays, slews):
                    for key, candidate in slowest(figure).items():
                        winners.setdefault(key, set()).add(candidate)
                entry["search"][f"{i}{j}"] = {c.name: [delays[c] * 1e9, slews[c] * 1e9] for c in options_found}

            # BODY WINDOW: a ZBB cell's power over the switching is its settled leakage. A GLBB cell's is
            # its current after five body time constants, in one run of each winner at the grid centre
            # (the centre of its output's own load index), since its body nets are still moving at the end of H.
            powers = {}
            if body.body_nets(cell.netlist):
                followed = body.time_constants(session, cells, cell, body_edges(cell), corner, centre_slew,
                                               default_load, history_ns, setup.WINDOW_STEPS)
                def centre_load(candidate):
                    return index(cell, candidate.output)[setup.CENTRE[1]]

                winners_all = sorted({c for chosen in winners.values() for c in chosen}, key=lambda c: c.name)
                long = session.run([job(f"body_{c.name}", cell, c, centre_slew, centre_load(c),
                                        [("switching", _moved_outputs(cell, c)), ("energy",), ("end",)],
                                        followed["window_ns"]) for c in winners_all])
                body_window = followed["window_ns"] * 1e-9
                followed["arcs"] = {}
                for c in winners_all:
                    values = long[f"body_{c.name}"]
                    power = end_power(values, body_window, vdd)
                    # the outputs have settled by the end of the window, so its loads hold C V squared
                    load_charge = charged(cell, c, centre_load(c))
                    switching = internal_energy(values, edge_time(centre_slew), power,
                                                charged(cell, c, centre_load(c), values), vdd)
                    whole = -values["charge_vdd"] * vdd - power * body_window - load_charge
                    powers[c] = power
                    followed["arcs"][c.name] = {"end_power_w": power, "switching_fj": switching * 1e15,
                                                "window_fj": whole * 1e15,
                                                "body_following_fc": (whole - switching) / vdd * 1e15}
                entry["body"] = followed

            # GRID: every candidate runs on the rest of the grid, the corner's slews by its output's own
            # load index. Each side state keeps its own tables, the groups of the Liberty's when
            # conditions, so that a min-delay check sees the fastest one that moves the output.
            runs = {}
            for candidate in sorted(options_found, key=lambda c: c.name):
                runs[candidate] = session.run(grid_jobs(cell, candidate, grid.search_points()))
                runs[candidate].update({f"g{i}{j}_{candidate.name}": found[f"g{i}{j}_{candidate.name}"]
                                        for i, j in grid.search_points()})
            entry["states"] = state_tables(cell, runs)

            # SLOWEST: each point of an arc keeps the slowest delay of the winners of the search points,
            # the slowest slew, which may be another side state's, and the energy of the first
            arcs = {}
            for key, chosen in sorted(winners.items()):
                loads_ff = index(cell, key[1])
                chosen_runs = {candidate: runs[candidate] for candidate in chosen}
                delay, slew_table, energy, picked, picked_slew = [], [], [], [], []
                out = key[1].lower()
                for i in range(len(grid.slews_ns)):
                    rows = [[], [], [], [], []]
                    for j, load_ff in enumerate(loads_ff):
                        candidate, slew_candidate = pick_point(chosen_runs, f"g{i}{j}", out)
                        values = chosen_runs[candidate][f"g{i}{j}_{candidate.name}"]
                        after = dict(candidate.side, **{candidate.pin: 1 - candidate.before})
                        resting = entry["leakage_w"][_state_name({p: after[p] for p in cell.inputs})]
                        power = powers.get(candidate, resting)
                        energy_j = internal_energy(values, edge_time(grid.slews_ns[i]), power,
                                                   charged(cell, candidate, load_ff, values), vdd)
                        rows[0].append(values[f"delay_{out}"] * 1e9)
                        rows[1].append(chosen_runs[slew_candidate][f"g{i}{j}_{slew_candidate.name}"][f"slew_{out}"] * 1e9)
                        rows[2].append(energy_j * 1e15)
                        rows[3].append(candidate.name)
                        rows[4].append(slew_candidate.name)
                    for table, row in zip((delay, slew_table, energy, picked, picked_slew), rows):
                        table.append(row)
                arcs["/".join(key)] = {"candidates": sorted(c.name for c in chosen), "picked": picked,
                                       "picked_slew": picked_slew, "delay_ns": delay, "slew_ns": slew_table,
                                       "energy_fj": energy}
            entry["arcs"] = arcs
            entry["sense"] = {f"{p}/{o}": sense(cell, p, o) for p in cell.inputs for o in cell.outputs}

            # PIN CAPACITANCE: charge over swing at the grid centre slew, other inputs low, every output at
            # the first point of its own index
            caps = {}
            for pin in [p for p in cell.inputs if pins is None or p in pins]:
                side = tuple((p, 0) for p in cell.inputs if p != pin)
                pair = []
                for before in (0, 1):
                    probe = Candidate(pin, before, side, cell.outputs[0], False)
                    pair.append(job(f"cap_{pin}{before}", cell, probe, centre_slew, index(cell, probe.output)[0],
                                    [("charge",)]))
                found = session.run(pair)
                caps[pin] = {"rise_ff": abs(found[f"cap_{pin}0"]["charge_pin"]) / vdd * 1e15,
                             "fall_ff": abs(found[f"cap_{pin}1"]["charge_pin"]) / vdd * 1e15}
            entry["capacitance"] = caps
        result["transients"] = session.transients
    result["seconds"] = round(time.time() - started, 1)
    return result


def save(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(result, indent=1, sort_keys=True))
    temporary.replace(path)
