from dataclasses import dataclass, field

from ..schematic import read
from . import wells
from .blocks import DIFF_END, STEP_ROOM, RowSpec, draw_row, stepping, tap_centre
from .drawing import Layout
from .router import HALF, SPACE, X_STEP, Y_OFFSET, Y_STEP, Router, box_gap, node_x, node_y
from .rowcell import LayoutError, _run_nodes
from .template import ROW, rules

PITCH = 2 * X_STEP
ISLAND_EDGE = 4670                      # n diffusion bottom in every island
ISLAND_PADS = (19, 21)
FOLLOWER_X = 920
FOLLOWER_EDGE = 560                     # BBG NMOS diffusion, 0.38 um plus the LVTN enclosure from the edge
SIGNAL_PIN_HEIGHT = 510


def up(value, step=PITCH):
    return -(-value // step) * step


# PLAN HELPERS
def widest(devices, names):
    return max(round(devices[name].w * 1000) for name in names)


def first_pad_row(near, lowest=0):
    """Lowest router row, from lowest up, whose gate pad clears an n diffusion ending at near."""
    row = lowest
    while node_y(row) - HALF - near < rules().poly_contact_diff_space:
        row += 1
    return row


def island_pads(devices, order, edge=ISLAND_EDGE):
    """ISLAND_PADS, raised by whole rows until they clear the island's widest device."""
    low = first_pad_row(edge + widest(devices, order), ISLAND_PADS[0])
    return (low, low + ISLAND_PADS[1] - ISLAND_PADS[0])


def follower_rows(devices, nmos, pmos, top=False):
    """RowSpecs of a BBG pair in the left margin, placed from its widest followers.

    The NMOS grow up from FOLLOWER_EDGE in the substrate and the PMOS sit in the ring above them,
    their gates running on to the NMOS pads. The pads take the first rows that clear the NMOS,
    and the PMOS keep the ring's enclosure and their pad clearance. With top set, the pair is
    mirrored into the upper left corner.
    """
    low = first_pad_row(FOLLOWER_EDGE + widest(devices, nmos))
    pads = (low, low + 2)
    floor = max(ROW.well_edge + wells.NWELL_ENCLOSE, node_y(pads[1]) + HALF + rules().poly_contact_pdiff_space)
    p_edge = floor + widest(devices, pmos)
    if not top:
        return [RowSpec("n", nmos, FOLLOWER_X, FOLLOWER_EDGE, "above", pads, tap="VGND"),
                RowSpec("p", pmos, FOLLOWER_X, p_edge, "below", pads, tap="VPWR", own_pads=False)]

    last = (wells.DOUBLE - Y_OFFSET) // Y_STEP
    pads = tuple(last - row for row in pads)
    return [RowSpec("n", nmos, FOLLOWER_X, wells.DOUBLE - FOLLOWER_EDGE, "below", pads, tap="VGND"),
            RowSpec("p", pmos, FOLLOWER_X, wells.DOUBLE - p_edge, "above", pads, tap="VPWR", own_pads=False)]


@dataclass
class Island:
    order: list
    tap: str                            # body net of the island's p-tap
    edge: int = ISLAND_EDGE             # bottom of the n diffusion
    pad_rows: tuple = ISLAND_PADS


@dataclass
class BodyRow:
    order: list
    tap: str
    edge: int
    pads: str
    pad_rows: tuple


@dataclass
class Plan:
    islands: list
    bbg: list                           # RowSpec of the BBG rows, placed by hand in the left margin
    body: list                          # BodyRow, stacked in one column right of the deep n-well
    outputs: dict = field(default_factory=dict)   # port: (track index x, router row) of its pin
    order: list = field(default_factory=list)     # routing order; the rest follow


def row_length(widths):
    """Diffusion end and tap edge past the first contact column of a row of devices this wide."""
    last = len(widths) * PITCH + sum(STEP_ROOM for k in range(len(widths)) if stepping(widths, k))
    return last, tap_centre(last + DIFF_END) + 85


class GlbbCell:
    def __init__(self, name, schematic, plan):
        self.name = name
        self.circuit = read(schematic, name)
        self.plan = plan

    def _widths(self, order):
        return [round(self.circuit.devices[name].w * 1000) for name in order]

    def _contacted(self):
        rows = [i.order for i in self.plan.islands] + [r.order for r in self.plan.bbg] + [b.order for b in self.plan.body]
        placed = [d for order in rows for d in order]
        missing = set(self.circuit.devices) - set(placed)
        if missing or len(placed) != len(set(placed)):
            raise LayoutError(f"{self.name}: devices not placed once each: {sorted(missing)}")
        count = {}
        for order in rows:
            side = self.circuit.devices[order[0]].kind
            for node in _run_nodes(self.circuit.devices, order, side, _NoFlip()):
                count[node] = count.get(node, 0) + 1
        gates = {d.gate for d in self.circuit.devices.values()}
        contacted = set()
        for node, seen in count.items():
            attached = [d for d in self.circuit.devices.values() if node in (d.drain, d.source)]
            if seen > 1 or node in self.circuit.ports or node in gates or len(attached) != 2:
                contacted.add(node)
        return contacted

    def build(self):
        plan = self.plan
        contacted = self._contacted()

        # FLOORPLAN
        hole_x0 = wells.EDGE_INSET + wells.RING_INSIDE
        left = hole_x0
        island_specs, strips, spans = [], [], []
        for index, island in enumerate(plan.islands):
            first = up(left + wells.NDIFF_TO_NWELL + 125)
            _, tap_right = row_length(self._widths(island.order))
            island_specs.append(RowSpec("n", island.order, first, island.edge, "above", island.pad_rows, tap=island.tap))
            right = first + tap_right + wells.PTAP_TO_NWELL
            spans.append((left, right))
            if index < len(plan.islands) - 1:
                strips.append(right)
                left = right + wells.STRIP
        deep = wells.DeepWell(x1=right + wells.RING_INSIDE)

        body_left = deep.x1 + wells.WELL_TO_DEEP
        first = up(body_left + wells.NWELL_ENCLOSE + 125)
        body_specs = [RowSpec("p", b.order, first, b.edge, b.pads, b.pad_rows, tap=b.tap) for b in plan.body]
        widest = max(row_length(self._widths(b.order))[1] for b in plan.body)
        width = up(first + widest + wells.NWELL_ENCLOSE + wells.BODY_WELL_INSET)
        height = wells.DOUBLE
        self.width = width

        layout = Layout(self.name, width, height)
        router = Router(width, height, self.name)
        self.layout, self.router = layout, router
        for i in range(router.columns):
            for j in range(router.rows):
                x = node_x(i)
                if x - HALF < 85 or x + HALF > width - 85 or j in (0, router.rows - 1):
                    router.blocked["li"].add((i, j))
                    router.blocked["m1"].add((i, j))

        # Single-height neighbours run their li1 rail on VPWR up to the shared edge, so li1 keeps
        # its spacing to where that rail would continue into this cell.
        for x0, x1 in ((-SPACE["li"], 0), (width, width + SPACE["li"])):
            router.add_shape("li", (x0, ROW.height - ROW.li_rail // 2, x1, ROW.height + ROW.li_rail // 2))

        # RAILS
        rail = ROW.rail // 2
        rails = {"VGND": [(0, -rail, width, rail), (0, height - rail, width, height + rail)],
                 "VPWR": [(0, ROW.height - rail, width, ROW.height + rail)]}
        for net, boxes in rails.items():
            nodes = set()
            for box in boxes:
                layout.rect("m1", *box)
                layout.label("m1.label", net, width // 2, (box[1] + box[3]) // 2)
                layout.rect("m1.pin", *box)
                nodes |= router.add_shape("m1", box, net)
            router.terminal(net, nodes)

        # WELLS AND ROWS
        wells.draw_deep_well(layout, deep, strips)
        self.rows = []
        for spec in plan.bbg + island_specs + body_specs:
            self.rows.append(draw_row(layout, router, self.circuit, spec, contacted))
        for row in self.rows[:len(plan.bbg)]:
            pads = [other for other in self.rows[:len(plan.bbg)] if other.spec.own_pads and other.spec.pad_rows == row.spec.pad_rows]
            if not row.spec.own_pads and (not pads or [x for x, _ in row.gates] != [x for x, _ in pads[0].gates]):
                raise LayoutError(f"{self.name}: the gates of {row.spec.order} do not meet the pads they run on to")
        island_rows = self.rows[len(plan.bbg):len(plan.bbg) + len(island_specs)]
        for row, (left, right) in zip(island_rows, spans):
            _check_island(self.name, row, (left, deep.hole[1], right, deep.hole[3]))
        body_rows = self.rows[len(plan.bbg) + len(island_specs):]
        for row in body_rows:
            wells.draw_body_well(layout, row.box)

        # WELL RECORD
        self.wells = {"cell": self.name, "islands": [_tap_point(row) for row in island_rows],
                      "body": [_tap_point(row) for row in body_rows]}
        layout.wells = self.wells

        # PINS
        pins = {}
        for port, (track, row) in plan.outputs.items():
            x, y = node_x(2 * track + 1), node_y(row)
            box = (x - HALF, y - SIGNAL_PIN_HEIGHT // 2, x + HALF, y + SIGNAL_PIN_HEIGHT // 2)
            _check_pin_clear(self.name, router, port, box)
            layout.rect("li", *box)
            router.add_shape("li", box, port, terminal=True)
            pins[port] = (x, y)
        for port in self.circuit.ports:
            if port in pins or port in rails:
                continue
            for spec_row in self.rows:
                places = [(x, node_y(spec_row.spec.pad_rows[k % 2])) for k, (x, name) in enumerate(spec_row.gates)
                          if self.circuit.devices[name].gate == port and (x // X_STEP) % 2]
                if places:
                    pins[port] = places[0]
                    break
            else:
                raise LayoutError(f"{self.name}: no pin place for {port}")
        for port, (x, y) in pins.items():
            layout.pin("li", port, x - HALF, y - HALF, x + HALF, y + HALF)

        # ROUTING
        order = list(plan.order) + sorted(n for n in router.nets if n not in plan.order)
        self.passes = router.route(order)
        router.draw(layout)
        return layout


def _check_island(cell, row, inside):
    """The island's n diffusion and p-tap keep their spacing to the ring and strips around it."""
    x0, y0, x1, y1 = inside
    diff, tap = row.diff, row.tap
    gaps = [diff[0] - x0, diff[1] - y0, y1 - diff[3]]
    if min(gaps) < wells.NDIFF_TO_NWELL or min(x1 - tap[2], tap[1] - y0, y1 - tap[3]) < wells.PTAP_TO_NWELL:
        raise LayoutError(f"{cell}: island of {row.spec.order[0]} at {diff} reaches the n-well around {inside}")


def _check_pin_clear(cell, router, port, box):
    """An output pin keeps li1 spacing to every shape of another net already placed."""
    for (i, j), net in router.owner["li"].items():
        if net == port:
            continue
        x, y = node_x(i), node_y(j)
        if box_gap((x - HALF, y - HALF, x + HALF, y + HALF), box) < SPACE["li"]:
            raise LayoutError(f"{cell}: pin {port} at {box} is too close to {net}")


def _tap_point(row):
    """Net of a row's tap and the tap's centre in um, a point inside the row's well."""
    x0, y0, x1, y1 = row.tap
    return {"net": row.spec.tap, "point_um": [(x0 + x1) / 2000, (y0 + y1) / 2000]}


class _NoFlip:
    flip = set()
