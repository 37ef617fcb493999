import itertools
from dataclasses import dataclass, field

from ..schematic import read
from .drawing import Layout
from .template import ROW, rules

BREAK = "|"
TAP = "tap"                      # a break that holds a substrate and a well tap
SUPPLY = {"n": "VGND", "p": "VPWR"}

NORMAL_GAP = 230
WIDE_GAP = 345                   # beside a contact whose strap crosses the channel, to clear the gate pads
DIFF_END = 125
TAP_CLEAR = 300                  # device diffusion to tap diffusion
TAP_HALF = 85
IMPLANT_SPLIT = 150              # implant edge past the device diffusion, toward a tap
PTAP = (315, 840)
NTAP = (5280, 5805)


class LayoutError(ValueError):
    pass


@dataclass
class Plan:
    n: list                                   # device names left to right, BREAK or TAP between runs
    p: list
    tracks: dict = field(default_factory=dict)    # net: met1 track index in y
    pins: dict = field(default_factory=dict)      # net: track index in y of its li1 pin
    jumpers: dict = field(default_factory=dict)   # "n" or "p": nets joined on li1 beside the diffusion
    start: int = 460                          # x of the first contact column, nm
    flip: set = field(default_factory=set)    # single-device runs drawn drain first


@dataclass
class Mid:
    x: int
    node: dict        # side: net or None
    kind: dict        # side: supply, internal, jumper or channel
    end: str = ""     # "left" or "right" at the outer ends of the row
    left: "Column" = None
    right: "Column" = None

    @property
    def neighbours(self):
        return [c for c in (self.left, self.right) if c]


@dataclass
class Column:
    x: int
    device: dict      # side: Device


def _run_nodes(devices, run, side, plan):
    """Left-to-right diffusion nodes of one run of devices that share their diffusion."""
    nodes = [None] * (len(run) + 1)
    for index, (left, right) in enumerate(zip(run, run[1:]), 1):
        a, b = devices[left], devices[right]
        shared = {a.drain, a.source} & {b.drain, b.source}
        if not shared:
            raise LayoutError(f"{left} and {right} share no diffusion node")
        if len(shared) == 1:
            nodes[index] = shared.pop()
    if not any(nodes):
        first = devices[run[0]]
        nodes[0] = first.drain if run[0] in plan.flip else first.source
    for _ in run:
        for index, name in enumerate(run):
            if nodes[index] and not nodes[index + 1]:
                nodes[index + 1] = devices[name].other(nodes[index])
            if nodes[index + 1] and not nodes[index]:
                nodes[index] = devices[name].other(nodes[index + 1])
    for name, left, right in zip(run, nodes, nodes[1:]):
        if {left, right} != {devices[name].drain, devices[name].source} or left == right:
            raise LayoutError(f"{name} does not join {left} and {right} ({side} side)")
    return nodes


class RowCell:
    """One row of the cell's devices, or with devices given, of that subset of them."""

    def __init__(self, name, schematic, plan, devices=None):
        self.name = name
        self.circuit = read(schematic, name)
        self.devices = self.circuit.devices
        self.among = "schematic" if devices is None else "row's devices"
        if devices is not None:
            unknown = set(devices) - set(self.devices)
            if unknown:
                raise LayoutError(f"{name}: not in the schematic: {sorted(unknown)}")
            self.devices = {d: self.devices[d] for d in devices}
        self.plan = plan
        self.rules = rules()
        self._columns()

    # COLUMNS AND CONTACTS
    def _runs(self, side):
        runs, current, boundaries = [], [], []
        for entry in getattr(self.plan, side):
            if entry in (BREAK, TAP):
                runs.append(current)
                boundaries.append(entry)
                current = []
            else:
                if entry not in self.devices or self.devices[entry].kind != side:
                    raise LayoutError(f"{self.name}: {entry} is not an {side}-side device of the {self.among}")
                current.append(entry)
        runs.append(current)
        return runs, boundaries

    def _columns(self):
        runs, boundaries = {}, {}
        for side in "np":
            runs[side], boundaries[side] = self._runs(side)
        if [len(r) for r in runs["n"]] != [len(r) for r in runs["p"]]:
            raise LayoutError(f"{self.name}: n and p runs differ in length")
        if boundaries["n"] != boundaries["p"]:
            raise LayoutError(f"{self.name}: n and p rows break or tap at different places")
        ports = set(self.circuit.ports)
        if TAP in boundaries["n"] and ports & {"VPB", "VNB"}:
            raise LayoutError(f"{self.name}: a cell with taps ties its bodies to the rails, so VPB and VNB "
                              "cannot be ports")
        self.taps = []
        placed = {name for side in "np" for run in runs[side] for name in run}
        missing = set(self.devices) - placed
        if missing:
            raise LayoutError(f"{self.name}: devices not placed: {sorted(missing)}")

        mids, columns = [], []
        nodes = {side: [_run_nodes(self.devices, run, side, self.plan) for run in runs[side]]
                 for side in "np"}
        count = {side: {} for side in "np"}
        for side in "np":
            for run_nodes in nodes[side]:
                for node in run_nodes:
                    count[side][node] = count[side].get(node, 0) + 1
        gate_nets = {d.gate for d in self.devices.values()}

        def kind(side, node):
            if node == SUPPLY[side]:
                return "supply"
            attached = [d for d in self.devices.values() if node in (d.drain, d.source)]
            other = "p" if side == "n" else "n"
            if (count[side][node] == 1 and node not in ports and node not in gate_nets
                    and node not in count[other] and len(attached) == 2):
                return "internal"
            if node in self.plan.jumpers.get(side, ()):
                return "jumper"
            return "channel"

        x = self.plan.start
        run_count = len(runs["n"])
        for index in range(run_count):
            run_nodes = {side: nodes[side][index] for side in "np"}
            last = len(run_nodes["n"]) - 1
            for position in range(last + 1):
                node = {side: run_nodes[side][position] for side in "np"}
                mid = Mid(0, node, {side: kind(side, node[side]) for side in "np"})
                if index == 0 and position == 0:
                    mid.end = "left"
                if index == run_count - 1 and position == last:
                    mid.end = "right"
                gap = WIDE_GAP if "channel" in mid.kind.values() and not mid.end else NORMAL_GAP
                if position > 0:
                    x += self._step_gap(gap, index, position - 1, position, runs)
                    mid.left = columns[-1]
                elif index > 0:
                    previous_end = max(mids[-1].x + DIFF_END, columns[-1].x + 75 + self.rules.diff_past_gate)
                    if boundaries["n"][index - 1] == TAP:
                        tap_x = previous_end + TAP_CLEAR + TAP_HALF
                        self.taps.append(tap_x)
                        x = tap_x + TAP_HALF + TAP_CLEAR + DIFF_END
                    else:
                        x = previous_end + self.rules.diff_space + DIFF_END
                mid.x = x
                mids.append(mid)
                if position < last:
                    x += self._step_gap(gap, index, position, position - 1, runs)
                    columns.append(Column(x, {side: self.devices[runs[side][index][position]]
                                              for side in "np"}))
                    mid.right = columns[-1]
        self.mids, self.columns = mids, columns

    def _step_gap(self, gap, index, near, far, runs):
        """The gap between a contact column and the gate of device near in the run.

        Where near is wider than far, its neighbour across the contact column, on either side,
        the diffusion steps down at the column, and the kit's poly.7 keeps that step 0.25 um past
        near's gate. The step also keeps the spacing of poly on field to diffusion from far's gate.
        """
        if not 0 <= far < len(runs["n"][index]):
            return gap
        half = self.rules.gate_length // 2
        steps = False
        for side in "np":
            near_w, far_w = (self.devices[runs[side][index][k]].w for k in (near, far))
            steps |= near_w > far_w
        if not steps:
            return gap
        if NORMAL_GAP - half < self.rules.diff_poly_space or WIDE_GAP - half < self.rules.diff_past_gate:
            raise LayoutError(f"{self.name}: no gap keeps a diffusion step clear of both gates")
        return max(gap, WIDE_GAP)

    def columns_width(self):
        """Cell width in whole sites that the contact and gate columns need."""
        right_extent = self.mids[-1].x + DIFF_END
        return -(-(right_extent + 135) // ROW.site) * ROW.site

    # GEOMETRY
    def _diff_span(self, side, device):
        if side == "n":
            return ROW.ndiff_bottom, ROW.ndiff_bottom + round(device.w * 1000)
        return ROW.pdiff_top - round(device.w * 1000), ROW.pdiff_top

    def build(self):
        r = self.rules
        mids = self.mids
        self.width = self.columns_width()
        layout = Layout(self.name, self.width, ROW.height)
        self.layout = layout

        # DIFFUSION
        for side in "np":
            for mid in mids:
                for column in mid.neighbours:
                    y0, y1 = self._diff_span(side, column.device[side])
                    x0, x1 = sorted((mid.x, column.x))
                    if not mid.left:
                        x0 = min(mid.x - DIFF_END, column.x - 75 - r.diff_past_gate)
                    if not mid.right:
                        x1 = max(mid.x + DIFF_END, column.x + 75 + r.diff_past_gate)
                    layout.rect("diff", x0, y0, x1, y1)

        # CONTACTS
        self.straps = {}
        for index, mid in enumerate(mids):
            for side in "np":
                if mid.kind[side] == "internal":
                    continue
                spans = [self._diff_span(side, c.device[side]) for c in mid.neighbours]
                low = max(s[0] for s in spans) + r.diff_enclose_contact_end
                high = min(s[1] for s in spans) - r.diff_enclose_contact_end
                count = max(1, (high - low + r.contact_space) // (r.contact + r.contact_space))
                used = count * r.contact + (count - 1) * r.contact_space
                y = low + (high - low - used) // 2
                first = y
                for _ in range(count):
                    layout.rect("licon", mid.x - 85, y, mid.x + 85, y + r.contact)
                    y += r.contact + r.contact_space
                last = y - r.contact_space
                self.straps[(index, side)] = [first - r.li_enclose_contact_end, last + r.li_enclose_contact_end]

        # JUMPER LEVELS
        n_tops = [self.straps[(i, "n")][1] for i, m in enumerate(mids) if m.kind["n"] in ("supply", "jumper")]
        p_bottoms = [self.straps[(i, "p")][0] for i, m in enumerate(mids) if m.kind["p"] in ("supply", "jumper")]
        self.jumper_y = {
            "n": (max(n_tops or [0]) + r.li_space, max(n_tops or [0]) + r.li_space + r.li_width),
            "p": (min(p_bottoms or [ROW.height]) - r.li_space - r.li_width, min(p_bottoms or [ROW.height]) - r.li_space),
        }

        self._gates()
        self._straps()
        self._tracks()
        self._bands()
        self._ports()
        return layout

    def _pad_y(self, net):
        if net in self.plan.tracks:
            return ROW.track_y(self.plan.tracks[net])
        if net in self.plan.pins:
            return ROW.track_y(self.plan.pins[net])
        raise LayoutError(f"{self.name}: gate net {net} has neither a track nor a pin")

    def _gates(self):
        r, layout = self.rules, self.layout
        n_bottom = ROW.ndiff_bottom - r.poly_endcap
        p_top = ROW.pdiff_top + r.poly_endcap
        self.pads = []
        for column in self.columns:
            n_net, p_net = column.device["n"].gate, column.device["p"].gate
            x0, x1 = column.x - r.gate_length // 2, column.x + r.gate_length // 2
            if n_net == p_net:
                layout.rect("poly", x0, n_bottom, x1, p_top)
                self.pads.append((column.x, self._pad_y(n_net), n_net))
            else:
                n_y, p_y = self._pad_y(n_net), self._pad_y(p_net)
                if n_y + 165 + r.poly_space > p_y - 165:
                    raise LayoutError(f"{self.name}: split gate at x={column.x} needs its n pad below its p pad")
                layout.rect("poly", x0, n_bottom, x1, n_y)
                layout.rect("poly", x0, p_y, x1, p_top)
                self.pads.append((column.x, n_y, n_net))
                self.pads.append((column.x, p_y, p_net))

        for x, y, net in self.pads:
            layout.rect("poly", x - 135, y - 165, x + 135, y + 165)
            layout.rect("licon", x - 85, y - 85, x + 85, y + 85)
            layout.rect("li", x - 85, y - 165, x + 85, y + 165)
        ordered = sorted(self.pads)
        for (xa, ya, neta), (xb, yb, netb) in zip(ordered, ordered[1:]):
            gap = (xb - 135) - (xa + 135)
            if ya == yb and gap < r.poly_space and neta == netb:
                layout.rect("poly", xa, ya - 165, xb, ya + 165)
        boxes = [((x - 135, y - 165, x + 135, y + 165), net) for x, y, net in self.pads]
        _keep_apart(self.name, "pads", boxes, r.poly_space)
        self._npc()

    def _gate_boxes(self):
        """Each gate, the diffusion under a column's poly, as (x0, y0, x1, y1, side)."""
        half = self.rules.gate_length // 2
        boxes = []
        for column in self.columns:
            for side in "np":
                y0, y1 = self._diff_span(side, column.device[side])
                boxes.append((column.x - half, y0, column.x + half, y1, side))
        return boxes

    def _npc(self):
        for x0, x1, bottom, top in npc_band(self.name, self.pads, self._gate_boxes(), 135, self.width - 135,
                                            self.rules):
            self.layout.rect("npc", x0, bottom, x1, top)

    def _channel_x(self, index):
        mid = self.mids[index]
        if not mid.end:
            return mid.x
        step = ROW.site
        if mid.end == "left":
            gate = self.columns[0].x
            x = max(t for t in range(ROW.site // 2, self.width, step) if t <= gate - WIDE_GAP)
        else:
            gate = self.columns[-1].x
            x = min(t for t in range(ROW.site // 2, self.width, step) if t >= gate + WIDE_GAP)
        if x - 85 < 85 or x + 85 > self.width - 85:
            raise LayoutError(f"{self.name}: no room for the {mid.end} output strap")
        return x

    def _straps(self):
        layout = self.layout
        self.vias = {}
        self.strap_x = {}
        for index, mid in enumerate(self.mids):
            for side in "np":
                if mid.kind[side] == "internal":
                    continue
                y0, y1 = self.straps[(index, side)]
                x = mid.x
                if mid.kind[side] == "supply":
                    if side == "n":
                        y0 = -ROW.li_rail // 2
                    else:
                        y1 = ROW.height + ROW.li_rail // 2
                elif mid.kind[side] == "jumper":
                    jy = self.jumper_y[side]
                    y0, y1 = (y0, jy[1]) if side == "n" else (jy[0], y1)
                layout.rect("li", x - 85, y0, x + 85, y1)
                self.straps[(index, side)] = [y0, y1]

            # CHANNEL STRAP
            channel = [s for s in "np" if mid.kind[s] == "channel"]
            if not channel:
                continue
            x = self._channel_x(index)
            same = mid.node["n"] == mid.node["p"] and len(channel) == 2
            spans = []
            if same:
                spans.append((self.straps[(index, "n")][0], self.straps[(index, "p")][1], mid.node["n"]))
            else:
                for side in channel:
                    net = mid.node[side]
                    # a net with no other strap or pad ends at its pin
                    ends = self.plan.tracks.get(net, self.plan.pins.get(net))
                    if ends is None:
                        raise LayoutError(f"{self.name}: {net} ({side} side) needs a track")
                    y = ROW.track_y(ends)
                    if side == "n":
                        spans.append((self.straps[(index, "n")][0], y + 85, net))
                    else:
                        spans.append((y - 85, self.straps[(index, "p")][1], net))
                # both straps share one x, so the n net's track must lie below the p net's
                if len(spans) == 2 and spans[0][1] + self.rules.li_space > spans[1][0]:
                    raise LayoutError(f"{self.name}: straps of {mid.node['n']} and {mid.node['p']} overlap at "
                                      f"x={x}; the track of {mid.node['n']} must lie below that of {mid.node['p']}")
            for y0, y1, net in spans:
                layout.rect("li", x - 85, y0, x + 85, y1)
                self.strap_x.setdefault(net, []).append((x, y0, y1))
                if net in self.plan.tracks:
                    self.vias.setdefault(net, []).append(x)
            if x != mid.x:
                for side in "np":
                    y0, y1 = self.straps[(index, side)]
                    if mid.kind[side] == "channel":
                        layout.rect("li", min(x, mid.x) - 85, y0, max(x, mid.x) + 85, y1)

        # JUMPERS
        for side, nets in self.plan.jumpers.items():
            jy = self.jumper_y[side]
            for net in nets:
                xs = [m.x for m in self.mids if m.node[side] == net]
                if len(xs) < 2:
                    raise LayoutError(f"{self.name}: jumper {net} ({side} side) joins one column")
                layout.rect("li", min(xs) - 85, jy[0], max(xs) + 85, jy[1])

    def _tracks(self):
        layout = self.layout
        metal = []
        for x, y, net in self.pads:
            if net in self.plan.tracks:
                self.vias.setdefault(net, []).append(x)
        for net, xs in self.vias.items():
            y = ROW.track_y(self.plan.tracks[net])
            if len(xs) < 2:
                raise LayoutError(f"{self.name}: track of {net} has one via")
            for x in xs:
                layout.rect("mcon", x - 85, y - 85, x + 85, y + 85)
                layout.rect("m1", x - 145, y - 115, x + 145, y + 115)
                metal.append(((x - 145, y - 115, x + 145, y + 115), net))
            layout.rect("m1", min(xs), y - 70, max(xs), y + 70)
            metal.append(((min(xs), y - 70, max(xs), y + 70), net))
        _keep_apart(self.name, "met1 tracks", metal, self.rules.m1_space)
        self.metal = metal

    def _bands(self):
        layout, width = self.layout, self.width
        bodies = {"VPB", "VNB"} <= set(self.circuit.ports)
        draw_row_frame(layout, tapped=bool(self.taps), body_pins=bodies)
        layout.rect("lvtn", 0, ROW.edge_clear, width, ROW.lvtn_top)
        if not self.taps:
            return

        # IMPLANTS AROUND THE TAP COLUMNS
        # Each tap gets a box of the other implant, as in nb_tap_1, so that no two boxes of one
        # implant meet at a corner.
        low, high = PTAP[1] + IMPLANT_SPLIT, NTAP[0] - IMPLANT_SPLIT
        layout.rect("nsdm", 0, low, width, ROW.well_edge)
        layout.rect("psdm", 0, ROW.well_edge, width, high)
        edges = [0]
        for x in self.taps:
            edges += [x - TAP_HALF - TAP_CLEAR + IMPLANT_SPLIT, x + TAP_HALF + TAP_CLEAR - IMPLANT_SPLIT]
        edges.append(width)
        for x0, x1 in zip(edges[0::2], edges[1::2]):
            layout.rect("nsdm", x0, ROW.edge_clear, x1, low)
            layout.rect("psdm", x0, high, x1, ROW.height - ROW.edge_clear)
        for x0, x1 in zip(edges[1::2], edges[2::2]):
            layout.rect("psdm", x0, ROW.edge_clear, x1, low)
            layout.rect("nsdm", x0, high, x1, ROW.height - ROW.edge_clear)

        # SUBSTRATE TAP TO VGND, WELL TAP TO VPWR
        for x in self.taps:
            x0, x1 = x - TAP_HALF, x + TAP_HALF
            layout.rect("tap", x0, PTAP[0], x1, PTAP[1])
            layout.rect("licon", x0, PTAP[0] + 120, x1, PTAP[0] + 290)
            layout.rect("li", x0, -ROW.li_rail // 2, x1, PTAP[0] + 370)
            layout.rect("tap", x0, NTAP[0], x1, NTAP[1])
            layout.rect("licon", x0, NTAP[0] + 120, x1, NTAP[0] + 290)
            layout.rect("li", x0, NTAP[0] + 40, x1, ROW.height + ROW.li_rail // 2)

    def _ports(self):
        layout = self.layout
        tracks_x = set(range(ROW.site // 2, self.width, ROW.site))
        for port in self.circuit.ports:
            if port in ("VPWR", "VGND", "VPB", "VNB"):
                continue
            if port in self.strap_x:
                if port not in self.plan.pins:
                    raise LayoutError(f"{self.name}: output {port} has no pin track")
                y = ROW.track_y(self.plan.pins[port])
                for x, y0, y1 in self.strap_x[port]:
                    if x in tracks_x and y0 + 85 <= y <= y1 - 85:
                        break
                else:
                    raise LayoutError(f"{self.name}: no strap of {port} crosses a track at y={y}")
            else:
                places = [(x, y) for x, y, net in self.pads if net == port and x in tracks_x]
                if not places:
                    raise LayoutError(f"{self.name}: input {port} has no pad on a track")
                x, y = places[0]
            layout.pin("li", port, x - 85, y - 85, x + 85, y + 85)


def npc_band(cell, pads, gates, left, right, r):
    """NPC over the gate pads as rectangles (x0, x1, bottom, top): one band from x = left to right and
    from the lowest pad's contact to the highest's, enclosing each by npc_enclose_contact.

    pads are (x, y, net) at the contacts' centres and gates (x0, y0, x1, y1, side). Where the band
    comes nearer a gate than the kit's npc.4 allows, its edge steps back over the gate and npc_gate_space
    either side of it: the lower edge from an n gate, the upper from a p gate. A step that would leave a
    tooth of NPC narrower than its least width fills the tooth in, and a band that would bare a pad's
    contact or grow thinner than that width is refused.
    """
    reach = 85 + r.npc_enclose_contact
    low = min(y for _, y, _ in pads) - reach
    high = max(y for _, y, _ in pads) + reach
    space = r.npc_gate_space
    bottoms, tops = [], []
    for x0, y0, x1, y1, side in gates:
        if x1 + space <= left or x0 - space >= right or y1 + space <= low or y0 - space >= high:
            continue
        if side == "n":
            bottoms.append((x0 - space, x1 + space, y1 + space))
        else:
            tops.append((x0 - space, x1 + space, y0 - space))
    xs = sorted({left, right} | {min(max(x, left), right) for cut in bottoms + tops for x in cut[:2]})
    spans = []
    for x0, x1 in zip(xs, xs[1:]):
        bottom = max([low] + [y for a, b, y in bottoms if a < x1 and b > x0])
        top = min([high] + [y for a, b, y in tops if a < x1 and b > x0])
        spans.append([x0, x1, bottom, top])
    _fill_teeth(spans, 2, max, r.npc_width)
    _fill_teeth(spans, 3, min, r.npc_width)
    for x0, x1, bottom, top in spans:
        if top - bottom < r.npc_width:
            raise LayoutError(f"{cell}: NPC between x={x0} and {x1} is {top - bottom} nm high, under "
                              f"{r.npc_width} nm, to keep clear of the gates")
    for x, y, net in pads:
        bared = x - reach < left or x + reach > right
        for x0, x1, bottom, top in spans:
            bared |= x0 < x + reach and x1 > x - reach and (bottom > y - reach or top < y + reach)
        if bared:
            raise LayoutError(f"{cell}: NPC cannot enclose the contact of the {net} pad at x={x}, y={y} "
                              f"and keep {space} nm from every gate")
    return [tuple(span) for span in _merge_spans(spans)]


def _fill_teeth(spans, edge, recede, width):
    """Along one edge of a band of spans [x0, x1, bottom, top], fills in each run of spans that stands
    out past both of its neighbours over less than width; recede picks the edge that lies further in
    (max for the bottom, min for the top). A run at an end of the band has the band's end for its
    other neighbour."""
    changed = True
    while changed:
        changed = False
        start = 0
        while start < len(spans):
            end = start
            while end + 1 < len(spans) and spans[end + 1][edge] == spans[start][edge]:
                end += 1
            level = spans[start][edge]
            sides = [spans[k][edge] for k in (start - 1, end + 1) if 0 <= k < len(spans)]
            beyond = [s for s in sides if recede(s, level) != level]
            if len(beyond) == len(sides) and sides and spans[end][1] - spans[start][0] < width:
                new = min(sides) if recede is max else max(sides)
                for k in range(start, end + 1):
                    spans[k][edge] = new
                changed = True
            start = end + 1


def _merge_spans(spans):
    """Neighbouring spans of one height joined into one rectangle."""
    merged = []
    for span in spans:
        if merged and merged[-1][1] == span[0] and merged[-1][2:] == span[2:]:
            merged[-1][1] = span[1]
        else:
            merged.append(list(span))
    return merged


def _keep_apart(cell, what, boxes, space):
    """Shapes of different nets on one layer keep the spacing rule, corners included."""
    for (a, net_a), (b, net_b) in itertools.combinations(boxes, 2):
        if net_a == net_b:
            continue
        dx = max(b[0] - a[2], a[0] - b[2], 0)
        dy = max(b[1] - a[3], a[1] - b[3], 0)
        if dx * dx + dy * dy < space * space:
            raise LayoutError(f"{cell}: {what} of {net_a} and {net_b} are closer than {space} nm "
                              f"at x={max(a[0], b[0])}, y={max(a[1], b[1])}")


def draw_row_frame(layout, tapped=False, body_pins=True):
    """Rails, n-well and implant bands of a single-height cell; a tapped cell draws its own implants,
    and a cell whose taps tie its bodies has no body pins."""
    width = layout.width
    rail = ROW.rail // 2
    layout.rect("m1", 0, -rail, width, rail)
    layout.rect("m1", 0, ROW.height - rail, width, ROW.height + rail)
    layout.rect("li", 0, -ROW.li_rail // 2, width, ROW.li_rail // 2)
    layout.rect("li", 0, ROW.height - ROW.li_rail // 2, width, ROW.height + ROW.li_rail // 2)
    for x in range(ROW.site // 2, width, ROW.site):
        layout.square("mcon", x, 0, 170)
        layout.square("mcon", x, ROW.height, 170)
    layout.pin("m1", "VGND", 0, -rail, width, rail)
    layout.pin("m1", "VPWR", 0, ROW.height - rail, width, ROW.height + rail)
    layout.rect("nwell", 0, ROW.well_edge, width, ROW.height)
    # Implants stop 0.19 um short of the cell's top and bottom, so that two cells meeting at a
    # corner across a rail keep 0.38 um between them whatever sits beside them.
    if not tapped:
        layout.rect("nsdm", 0, ROW.edge_clear, width, ROW.well_edge)
        layout.rect("psdm", 0, ROW.well_edge, width, ROW.height - ROW.edge_clear)
    if not body_pins:
        return
    layout.rect("nwell.pin", 145, ROW.height - 170, 315, ROW.height)
    layout.label("nwell.label", "VPB", 230, ROW.height - 85)
    layout.rect("pwell.pin", 145, 0, 315, 170)
    layout.label("pwell.label", "VNB", 230, 85)
