# ---------------------------------------------------------------------------
# sram6t.py  Floorplan and drawing of the 6T peer cell
# ---------------------------------------------------------------------------
# The nfets sit in one island BL|A1|Q|2|rail|1|QB|A2|BLB over the substrate
# and the pfets in one island Q|2|rail|1|QB in the N-well. The inverter gates
# run through both rows and are cross-coupled in li across the gap. The
# access gates are contacted below the nfet row and joined by the met1 word
# line.

from dataclasses import dataclass, field

from .canvas import Canvas, snap
from .rules import rule
from .parts import (
    CONTACT_CLEAR, EDGE_DIFF, END_EXT, GATE_CLEAR,
    HALF_LICON, M1_LINE, M1_PAD_X, M1_PAD_Y, NPC_HALF,
    PAD_TO_NDIFF, RAIL, RAIL_MCON, SIGNAL_MET2,
    TAP_EDGE_N, TAP_EDGE_P, TAP_HEIGHT, VIA1_PAD_X, VIA1_PAD_Y,
    _band_gate, _is_lvt, _licon_column, _mcon, _merge_spans, _poly_contact,
    _tap, _via1, pair_clear, place_rows,
)

CELL_NAME = "sram6t"

# ---------------------------------------------------------------------------
# Columns and contacts
# ---------------------------------------------------------------------------

# Device of each gate column c0..c3, nfet row and pfet row
N_ROW = ("MA1", "MN2", "MN1", "MA2")
P_ROW = (None,  "MP2", "MP1", None)

# Nets of the five contacts s0..s4
CONTACT_NETS_N = ("BL", "Q", "VSS", "QB", "BLB")
CONTACT_NETS_P = (None, "Q", "VDD", "QB", None)

BIT_LINES = (("BL", 0), ("BLB", 4))

BAND_PAD_HALF = HALF_LICON + 0.085                  # half width of a band poly-pad li
TAP_MARGIN = 0.05


@dataclass
class Plan:
    """Every coordinate of the cell, in um, from one set of sizes."""

    devices: dict
    gates: list = field(default_factory=list)        # x of columns c0..c3
    contacts: list = field(default_factory=list)     # x of contacts s0..s4
    width: float = 0.0
    height: float = 0.0

    # -----------------------------------------------------------------------
    # Columns
    # -----------------------------------------------------------------------
    def column_devices(self, column):
        return [self.devices[name] for name in (N_ROW[column], P_ROW[column]) if name]

    def column_length(self, column):
        return max(device.l for device in self.column_devices(column))

    def contact_clear(self, left, right):
        """Gate edge to contact centre between columns left and right."""
        return max([GATE_CLEAR] + [pair_clear(self.devices[row[left]], self.devices[row[right]])
                                   for row in (N_ROW, P_ROW)
                                   if row[left] is not None and row[right] is not None])

    def solve(self):
        lengths = [self.column_length(column) for column in range(4)]

        # the gap contacts of c1 and c2 keep li spacing to the Q and QB straps
        contacts = [snap(EDGE_DIFF + END_EXT)]
        gates = []
        for column in range(4):
            left = contacts[-1]
            clear_left = GATE_CLEAR if column == 0 else self.contact_clear(column - 1, column)
            gate = left + clear_left + lengths[column] / 2
            if column == 1:
                gate = max(gate, left + CONTACT_CLEAR)
            gate = snap(gate)
            clear_right = GATE_CLEAR if column == 3 else self.contact_clear(column, column + 1)
            right = gate + lengths[column] / 2 + clear_right
            if column == 2:
                right = max(right, gate + CONTACT_CLEAR)
            gates.append(gate)
            contacts.append(snap(right))
        self.gates = gates
        self.contacts = contacts
        self.width = snap(contacts[4] + END_EXT + EDGE_DIFF, 0.01)

        # rows
        n_width = max(self.devices[name].w for name in N_ROW)
        p_width = max(self.devices[name].w for name in P_ROW if name)
        place_rows(self, n_width, p_width)
        self.height = snap(self.p_top + rule("difftap.3") + TAP_HEIGHT + TAP_EDGE_N, 0.01)
        self.tap_bottom = self.height - TAP_EDGE_N - TAP_HEIGHT
        low = self.n_top + rule("difftap.9")
        high = self.p_bottom - rule("difftap.8")
        assert low <= high
        self.well_edge = snap((low + high) / 2)

        # word line under the nfet row, clear of the VSS rail
        self.band_low = snap(self.n_bottom - PAD_TO_NDIFF)
        assert self.band_low - M1_LINE >= RAIL + rule("m1.2") - 1e-9
        return self

    @property
    def area(self):
        return self.width * self.height


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def _island(canvas, plan, names, columns, indices, bottom):
    """Diffusion, contact strips and lvtn of one island."""
    contacts = plan.contacts
    devices = [plan.devices[name] for name in names]
    widths = [device.w for device in devices]

    # diffusion; a wider device keeps its full width for a source or drain
    # length and steps down clear of the narrower neighbour's poly
    for position, device in enumerate(devices):
        if position == 0:
            x0 = contacts[indices[0]] - END_EXT
        else:
            neighbour = devices[position - 1]
            x0 = plan.gates[columns[position - 1]] + neighbour.l / 2
            if device.w > neighbour.w:
                x0 += rule("poly.4") + 0.005
        if position == len(devices) - 1:
            x1 = contacts[indices[-1]] + END_EXT
        else:
            neighbour = devices[position + 1]
            x1 = plan.gates[columns[position + 1]] - neighbour.l / 2
            if device.w > neighbour.w:
                x1 -= rule("poly.4") + 0.005
        canvas.box("diff", x0, bottom, x1, bottom + device.w)

    # contact strips
    strips = {}
    for position, index in enumerate(indices):
        neighbours = widths[max(position - 1, 0):position + 1]
        strips[index] = _licon_column(canvas, contacts[index], bottom, bottom + min(neighbours))

    # threshold implant over low-threshold devices
    boxes = []
    last = len(devices) - 1
    for position, device in enumerate(devices):
        if not _is_lvt(device):
            continue
        gate = plan.gates[columns[position]]
        x0 = gate - device.l / 2 - rule("lvtn.4b")
        x1 = gate + device.l / 2 + rule("lvtn.4b")
        if position == 0 or _is_lvt(devices[position - 1]):
            x0 = contacts[indices[position]] - (END_EXT if position == 0 else 0)
        if position == last or _is_lvt(devices[position + 1]):
            x1 = contacts[indices[position + 1]] + (END_EXT if position == last else 0)
        boxes.append([x0, x1, max(widths)])
    for x0, x1, height in _merge_spans(boxes, bridge=rule("lvtn.1a")):
        canvas.box("lvtn", x0, bottom - rule("lvtn.4b"), x1, bottom + height + rule("lvtn.4b"))
    return strips


def _gap_gate(canvas, plan, column):
    """Poly of an inverter gate through both rows, nfet part then pfet part."""
    x = plan.gates[column]
    n_device = plan.devices[N_ROW[column]]
    p_device = plan.devices[P_ROW[column]]
    middle = (plan.pad_low + plan.pad_high) / 2
    canvas.box("poly", x - n_device.l / 2, plan.n_bottom - rule("poly.8"),
               x + n_device.l / 2, middle)
    canvas.box("poly", x - p_device.l / 2, middle,
               x + p_device.l / 2, plan.p_bottom + p_device.w + rule("poly.8"))


def draw(plan, canvas):
    devices = plan.devices
    width, height = plan.width, plan.height
    contacts, gates = plan.contacts, plan.gates

    # -----------------------------------------------------------------------
    # Wells and implants
    # -----------------------------------------------------------------------
    canvas.box("nwell", 0, plan.well_edge, width, height)
    canvas.box("nsdm", 0, plan.n_bottom - rule("nsd.enc"), width, plan.well_edge)
    canvas.box("psdm", 0, plan.well_edge, width, plan.tap_bottom - rule("nsd.enc"))

    # -----------------------------------------------------------------------
    # Rows
    # -----------------------------------------------------------------------
    n_strips = _island(canvas, plan, N_ROW, (0, 1, 2, 3), (0, 1, 2, 3, 4), plan.n_bottom)
    p_strips = _island(canvas, plan, P_ROW[1:3], (1, 2), (1, 2, 3), plan.p_bottom)

    # -----------------------------------------------------------------------
    # Inverter gates, contacted in the gap
    # -----------------------------------------------------------------------
    _gap_gate(canvas, plan, 1)
    _gap_gate(canvas, plan, 2)
    _poly_contact(canvas, gates[1], plan.pad_high, horizontal=False)
    _poly_contact(canvas, gates[2], plan.pad_low, horizontal=False)
    canvas.box("npc", gates[1] - NPC_HALF, plan.pad_low - NPC_HALF,
               gates[2] + NPC_HALF, plan.pad_high + NPC_HALF)

    # -----------------------------------------------------------------------
    # Access gates, contacted below the nfet row
    # -----------------------------------------------------------------------
    for column in (0, 3):
        _band_gate(canvas, plan, column, devices[N_ROW[column]], plan.n_bottom,
                   plan.band_low, below=True)
        canvas.box("npc", gates[column] - NPC_HALF, plan.band_low - NPC_HALF,
                   gates[column] + NPC_HALF, plan.band_low + NPC_HALF)

    # -----------------------------------------------------------------------
    # Storage nodes
    # -----------------------------------------------------------------------
    for index in (1, 3):
        canvas.box("li", contacts[index] - HALF_LICON, n_strips[index][1],
                   contacts[index] + HALF_LICON, p_strips[index][0])

    # Q to the gate of inverter 1, QB to the gate of inverter 2
    canvas.box("li", contacts[1] - HALF_LICON, plan.pad_low - HALF_LICON,
               gates[2] + HALF_LICON, plan.pad_low + HALF_LICON)
    canvas.box("li", gates[1] - HALF_LICON, plan.pad_high - HALF_LICON,
               contacts[3] + HALF_LICON, plan.pad_high + HALF_LICON)
    canvas.label("li", "Q", contacts[1], plan.pad_low)
    canvas.label("li", "QB", contacts[3], plan.pad_high)

    # -----------------------------------------------------------------------
    # Taps and rails
    # -----------------------------------------------------------------------
    # the substrate tap sits between the access-gate pads, clear of their li
    # and poly
    clear = max(BAND_PAD_HALF + rule("li.3"),
                max(plan.column_length(0), plan.column_length(3)) / 2 + rule("poly.5"))
    tap_x0 = snap(gates[0] + clear + TAP_MARGIN)
    tap_x1 = -snap(-(gates[3] - clear - TAP_MARGIN))        # rounded down
    tap_top = TAP_EDGE_P + TAP_HEIGHT
    _tap(canvas, tap_x0, tap_x1, TAP_EDGE_P, tap_top, implant="psdm",
         implant_box=(tap_x0 - rule("nsd.enc"), 0, tap_x1 + rule("nsd.enc"), tap_top + rule("nsd.enc")),
         li_to=0)
    well_x0, well_x1 = EDGE_DIFF, width - EDGE_DIFF
    _tap(canvas, well_x0, well_x1, plan.tap_bottom, height - TAP_EDGE_N, implant="nsdm",
         implant_box=(0, plan.tap_bottom - rule("nsd.enc"), width, height),
         li_to=height)
    canvas.box("li", contacts[2] - HALF_LICON, TAP_EDGE_P + TAP_HEIGHT / 2,
               contacts[2] + HALF_LICON, n_strips[2][0] + 0.01)
    canvas.box("li", contacts[2] - HALF_LICON, p_strips[2][1] - 0.01,
               contacts[2] + HALF_LICON, plan.tap_bottom + TAP_HEIGHT / 2)

    canvas.box("met1", 0, 0, width, RAIL)
    canvas.box("met1", 0, height - RAIL, width, height)
    canvas.label("met1", "VSS", width / 2, RAIL / 2)
    canvas.label("met1", "VDD", width / 2, height - RAIL / 2)
    for x0, x1, y in ((tap_x0, tap_x1, RAIL_MCON), (well_x0, well_x1, height - RAIL_MCON)):
        x = x0 + 0.2
        while x + HALF_LICON + 0.1 < x1:
            _mcon(canvas, x, y)
            x += 0.38

    # -----------------------------------------------------------------------
    # Bit lines
    # -----------------------------------------------------------------------
    for net, index in BIT_LINES:
        x = contacts[index]
        y = (n_strips[index][0] + n_strips[index][1]) / 2
        _mcon(canvas, x, y)
        canvas.box("met1", x - M1_PAD_X, y - M1_PAD_Y, x + M1_PAD_X, y + M1_PAD_Y)
        _via1(canvas, x, y)
        canvas.box("met2", x - SIGNAL_MET2, 0, x + SIGNAL_MET2, height)
        canvas.box("met2", x - VIA1_PAD_X, y - VIA1_PAD_Y, x + VIA1_PAD_X, y + VIA1_PAD_Y)
        canvas.label("met2", net, x, y)

    # -----------------------------------------------------------------------
    # Word line
    # -----------------------------------------------------------------------
    canvas.box("met1", 0, plan.band_low - M1_LINE, width, plan.band_low + M1_LINE)
    for column in (0, 3):
        _mcon(canvas, gates[column], plan.band_low)
    canvas.label("met1", "WL", width / 2, plan.band_low)

    canvas.box("boundary", 0, 0, width, height)


def build(devices, layout=None):
    """Plan and draw the cell; returns (layout, plan)."""
    plan = Plan(devices=devices).solve()
    canvas = Canvas(CELL_NAME, layout)
    draw(plan, canvas)
    return canvas.layout, plan
