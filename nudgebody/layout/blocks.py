from dataclasses import dataclass, field

from .router import HALF, X_STEP, Y_OFFSET, Y_STEP, node_y
from .rowcell import LayoutError, _run_nodes
from .template import rules

DIFF_END = 125
STEP_ROOM = 2 * X_STEP         # keeps contact columns and gates on their router nodes
TAP_GAP = 270
IMPLANT = 125


@dataclass
class RowSpec:
    side: str                   # "n" or "p"
    order: list                 # device names, left to right
    x: int                      # first contact column, a multiple of 460 nm
    edge: int                   # diffusion edge away from the pads
    pads: str = "above"         # side of the diffusion that holds the gate pads
    pad_rows: tuple = ()        # two router rows, used in turn by neighbouring gates
    own_pads: bool = True       # False: the gates run on to the pads of the row facing this one
    flip: set = field(default_factory=set)
    tap: str = ""               # net of a tap drawn past the right end of the row


@dataclass
class Row:
    spec: RowSpec
    mids: list                  # (x, net) of every contact column, net None where there is no contact
    gates: list                 # (x, device)
    diff: tuple                 # bounding box of the diffusion
    tap: tuple = None           # bounding box of the tap diffusion
    box: tuple = None           # bounding box of diffusion and tap


def _snap(y0, y1):
    """Widen a vertical li1 span to whole router node squares."""
    low = (y0 - Y_OFFSET + HALF) // Y_STEP
    high = -(-(y1 - Y_OFFSET - HALF) // Y_STEP)
    return node_y(low) - HALF, node_y(high) + HALF


def stepping(widths, index):
    """True where the diffusion steps between the devices index - 1 and index of a row.

    The kit's poly.7 keeps the step 0.25 um past the wider gate, and the narrower gate keeps the
    spacing of poly on field to diffusion from it, which a single pitch cannot hold: such a
    contact column gets STEP_ROOM more before the next gate, and the step lies halfway between
    the gates.
    """
    return 0 < index < len(widths) and widths[index - 1] != widths[index]


def tap_centre(diff_right):
    """Centre of the tap past a row whose diffusion ends at diff_right, on the router's grid."""
    return -(-(diff_right + TAP_GAP + 85) // X_STEP) * X_STEP


def _contacts(layout, router, x, low, high, net):
    """A column of licons centred between low and high, and its li1 strap given to the router."""
    r = rules()
    count = max(1, (high - low + r.contact_space) // (r.contact + r.contact_space))
    used = count * r.contact + (count - 1) * r.contact_space
    first = low + (high - low - used) // 2
    for k in range(count):
        y = first + k * (r.contact + r.contact_space)
        layout.rect("licon", x - 85, y, x + 85, y + r.contact)
    strap = _snap(first - r.li_enclose_contact_end, first + used + r.li_enclose_contact_end)
    box = (x - 85, strap[0], x + 85, strap[1])
    layout.rect("li", *box)
    router.add_shape("li", box, net, terminal=True)


def draw_row(layout, router, circuit, spec, contacted):
    """Draws one diffusion row, registers its straps, pads and tap with the router."""
    r = rules()
    devices = circuit.devices
    if spec.x % (2 * X_STEP):
        raise LayoutError(f"{circuit.name}: row of {spec.order[0]} starts off the grid at x={spec.x}")
    nodes = _run_nodes(devices, spec.order, spec.side, _Flip(spec.flip))
    widths = [round(devices[name].w * 1000) for name in spec.order]
    up = spec.pads == "above"

    def span(width):
        return (spec.edge, spec.edge + width) if up else (spec.edge - width, spec.edge)

    mids, gates, bounds, x = [], [], [], spec.x
    for index, node in enumerate(nodes):
        mids.append((x, node))
        if index == len(widths):
            break
        step = stepping(widths, index)
        bounds.append(x + X_STEP if step else x)
        x += X_STEP + (STEP_ROOM if step else 0)
        gates.append((x, spec.order[index]))
        x += X_STEP

    # DIFFUSION
    for index, (x, name) in enumerate(gates):
        y0, y1 = span(widths[index])
        x0 = bounds[index] if index else min(x - X_STEP - DIFF_END, x - 75 - r.diff_past_gate)
        x1 = bounds[index + 1] if index < len(gates) - 1 else max(x + X_STEP + DIFF_END, x + 75 + r.diff_past_gate)
        layout.rect("diff", x0, y0, x1, y1)
    diff_box = layout_bbox_of(layout, "diff", len(gates))

    # CONTACTS AND STRAPS
    placed = []
    for index, (x, net) in enumerate(mids):
        if net not in contacted:
            placed.append((x, None))
            continue
        neighbours = [widths[k] for k in (index - 1, index) if 0 <= k < len(widths)]
        y0, y1 = span(min(neighbours))
        _contacts(layout, router, x, y0 + r.diff_enclose_contact_end, y1 - r.diff_enclose_contact_end, net)
        placed.append((x, net))

    # GATES
    poly_far = spec.edge - r.poly_endcap if up else spec.edge + r.poly_endcap
    for index, (x, name) in enumerate(gates):
        row = spec.pad_rows[index % 2]
        y = node_y(row)
        net = devices[name].gate
        y0, y1 = span(widths[index])
        near = y1 if up else y0
        clearance = r.poly_contact_pdiff_space if spec.side == "p" else r.poly_contact_diff_space
        if (y - 85 - near if up else near - (y + 85)) < clearance:
            raise LayoutError(f"{circuit.name}: pad of {name} on row {row} is too close to its diffusion")
        layout.rect("poly", x - 75, min(poly_far, y), x + 75, max(poly_far, y))
        if not spec.own_pads:
            continue
        layout.rect("poly", x - 135, y - 165, x + 135, y + 165)
        layout.rect("licon", x - 85, y - 85, x + 85, y + 85)
        pad = (x - 165, y - 85, x + 165, y + 85)
        layout.rect("li", *pad)
        router.add_shape("li", pad, net, terminal=True)
    if spec.own_pads:
        pad_ys = [node_y(row) for row in spec.pad_rows[:len(gates)]]
        layout.rect("npc", gates[0][0] - 185, min(pad_ys) - 185, gates[-1][0] + 185, max(pad_ys) + 185)

    # IMPLANT AND THRESHOLD
    implant = "nsdm" if spec.side == "n" else "psdm"
    x0, y0, x1, y1 = diff_box
    row = Row(spec, placed, gates, diff_box)
    right = x1 + IMPLANT
    if spec.tap:
        tap_x = tap_centre(x1)
        tap = (tap_x - 85, y0, tap_x + 85, y1)
        layout.rect("tap", *tap)
        _contacts(layout, router, tap_x, y0 + r.tap_enclose_contact_end, y1 - r.tap_enclose_contact_end, spec.tap)
        middle = (x1 + tap[0]) // 2
        right = middle
        layout.rect("psdm" if spec.side == "n" else "nsdm", middle, y0 - IMPLANT, tap[2] + IMPLANT, y1 + IMPLANT)
        row.tap = tap
    layout.rect(implant, x0 - IMPLANT, y0 - IMPLANT, right, y1 + IMPLANT)
    if spec.side == "n":
        lvt = r.lvtn_enclose_gate
        layout.rect("lvtn", gates[0][0] - 75 - lvt, y0 - lvt, gates[-1][0] + 75 + lvt, y1 + lvt)
    row.box = (x0, y0, row.tap[2] if row.tap else x1, y1)
    return row


class _Flip:
    def __init__(self, flip):
        self.flip = flip


def layout_bbox_of(layout, layer, count):
    boxes = layout.shapes[layer][-count:]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))
