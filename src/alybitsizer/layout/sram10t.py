# ---------------------------------------------------------------------------
# sram10t.py  Floorplan and drawing of the 10T bitcell
# ---------------------------------------------------------------------------
# The nfets sit in one row over the substrate and the pfets in one row in the
# N-well. Each row holds two diffusion islands, QB|1|rail|2|X|H|Q|W|DIN and
# Q|R|DOUT. The gates of inverters 1 and 2 run through both rows and are
# contacted in the gap between them, and every transmission gate is contacted
# in the band outside its row and taken up to its word line in met3.

from dataclasses import dataclass, field

from .canvas import Canvas, snap
from .rules import rule

# ---------------------------------------------------------------------------
# Fixed dimensions
# ---------------------------------------------------------------------------

LICON = rule("licon.1")
HALF_LICON = LICON / 2
DIFF_ENC = rule("licon.5c")
GATE_CLEAR = rule("licon.11") + HALF_LICON          # gate edge to contact centre
CONTACT_CLEAR = 2 * rule("li.1")                   # poly-pad centre to strap centre
LVT_CLEAR = rule("lvtn.4b") + rule("lvtn.3c")       # gate to gate where lvtn steps
END_EXT = HALF_LICON + DIFF_ENC                     # contact centre to island end
EDGE_DIFF = rule("difftap.8")                       # nwell edge of a lone cell
ISLAND_GAP = rule("difftap.3")
PAD_TO_NDIFF = rule("licon.14") + HALF_LICON        # poly-pad centre to n+ diff edge
PAD_TO_PDIFF = rule("licon.9") + HALF_LICON         # poly-pad centre to p+ diff edge
PAD_POLY = HALF_LICON + rule("licon.8a")            # poly-pad half height
STEP_CLEAR = rule("poly.7") + rule("poly.4") + 0.005  # gate to gate where widths step
GAP_PAD_STEP = 0.42                                 # c1 pad centre to c2 pad centre
NPC_HALF = HALF_LICON + rule("licon.15")

RAIL = 0.30                                         # half rail inside the cell
RAIL_MCON = 0.18                                    # keeps mcon.2 to a mirrored copy
RAIL_VIA = 0.16                                     # keeps via.2 to a mirrored copy
BAND_N = 0.845                                      # cell edge to nfet diffusion
BAND_P = 0.89                                       # pfet diffusion to cell edge
TAP_EDGE_N = rule("difftap.10")                     # n-tap inside the nwell edge
TAP_EDGE_P = rule("difftap.3") / 2
TAP_HEIGHT = 0.29
EDGE_MET2 = 0.34                                    # supply met2 inside the cell

M1_PAD_X = 0.16                                     # mcon plus via1 landing
M1_PAD_Y = 0.13
M1_LINE = 0.115                                     # half height of met1 over mcon
VIA1_PAD_X = 0.13
VIA1_PAD_Y = 0.16
TRACK_HALF = 0.14                                   # met2 half width at via2
VIA2_PAD_Y = 0.185
TRACK_PITCH = 0.42
MET3_HALF = 0.20
SIGNAL_MET2 = 0.07

N_ISLANDS = (("MN1", "MN2", "MNH", "MNW"), ("MNR",))
P_ISLANDS = (("MP1", "MP2", "MPH", "MPW"), ("MPR",))

# Nets of the seven contacts s0..s6, nfet row and pfet row
CONTACT_NETS_N = ("QB", "VSS", "X", "Q", "DIN", "Q", "DOUT")
CONTACT_NETS_P = ("QB", "VDD", "X", "Q", "DIN", "Q", "DOUT")

# Word line of each transmission gate, and which band contacts it
GATE_LINES = {
    "MNH": "WB", "MPH": "W",
    "MNW": "W",  "MPW": "WB",
    "MNR": "R",  "MPR": "RB",
}

# Word lines from the bottom of the cell to the top
LINE_ORDER = ("R", "WB", "W", "RB")


def _is_lvt(device):
    return device.flavour.endswith("_lvt")


def place_rows(plan, n_width, p_width):
    """The nfet row, the gate pads between the rows and the pfet row, bottom up."""
    plan.n_bottom = BAND_N
    plan.n_top = BAND_N + n_width
    plan.pad_low = snap(plan.n_top + PAD_TO_NDIFF)
    plan.pad_high = snap(plan.pad_low + GAP_PAD_STEP)
    plan.p_bottom = snap(plan.pad_high + PAD_TO_PDIFF)
    plan.p_top = plan.p_bottom + p_width


def pair_clear(a, b):
    """Gate edge to contact centre between devices a and b of one island."""
    clear = GATE_CLEAR
    if _is_lvt(a) != _is_lvt(b):
        clear = max(clear, snap(LVT_CLEAR / 2))
    if abs(a.w - b.w) > 1e-9:
        clear = max(clear, STEP_CLEAR / 2)
    return clear


@dataclass
class Plan:
    """Every coordinate of the cell, in um, from one set of sizes."""

    devices: dict
    gates: list = field(default_factory=list)        # x of columns c1..c5
    contacts: list = field(default_factory=list)     # x of contacts s0..s6
    tracks: dict = field(default_factory=dict)       # x of met2 tracks
    lines: dict = field(default_factory=dict)        # y of met3 word lines
    width: float = 0.0
    height: float = 0.0

    # -----------------------------------------------------------------------
    # Columns
    # -----------------------------------------------------------------------
    def column_devices(self, column):
        n_row = N_ISLANDS[0] + N_ISLANDS[1]
        p_row = P_ISLANDS[0] + P_ISLANDS[1]
        return self.devices[n_row[column]], self.devices[p_row[column]]

    def column_length(self, column):
        return max(device.l for device in self.column_devices(column))

    def contact_clear(self, left, right):
        """Gate edge to contact centre between columns left and right."""
        return max(pair_clear(self.column_devices(left)[row], self.column_devices(right)[row])
                   for row in (0, 1))

    def solve(self):
        lengths = [self.column_length(column) for column in range(5)]

        # island 1
        s0 = snap(EDGE_DIFF + END_EXT)
        contacts = [s0]
        gates = []
        for column in range(4):
            left = contacts[-1]
            clear_left = GATE_CLEAR if column == 0 else self.contact_clear(column - 1, column)
            gate = left + clear_left + lengths[column] / 2
            if column in (0, 1):
                gate = max(gate, left + CONTACT_CLEAR)
            gate = snap(gate)
            clear_right = GATE_CLEAR if column == 3 else self.contact_clear(column, column + 1)
            right = gate + lengths[column] / 2 + clear_right
            if column in (0, 1):
                right = max(right, gate + CONTACT_CLEAR)
            gates.append(gate)
            contacts.append(snap(right))

        # met2 tracks right of c4, then island 2
        tracks = {
            "T3": gates[2],
            "T4N": gates[3],
        }
        tracks["T4P"] = snap(gates[3] + TRACK_PITCH)
        tracks["DIN"] = snap(tracks["T4P"] + TRACK_PITCH)
        s5 = contacts[4] + 2 * END_EXT + ISLAND_GAP
        gate5 = s5 + GATE_CLEAR + lengths[4] / 2
        gate5 = max(gate5, tracks["DIN"] + TRACK_PITCH)
        gate5 = snap(gate5)
        s5 = snap(gate5 - lengths[4] / 2 - GATE_CLEAR)
        s6 = snap(gate5 + lengths[4] / 2 + GATE_CLEAR)
        gates.append(gate5)
        contacts += [s5, s6]
        tracks["T5"] = gate5
        tracks["DOUT"] = snap(max(s6, gate5 + TRACK_PITCH))

        self.gates = gates
        self.contacts = contacts
        self.tracks = tracks
        self.width = snap(max(s6 + END_EXT + EDGE_DIFF,
                              tracks["DOUT"] + TRACK_HALF + rule("m2.2") + EDGE_MET2), 0.01)

        # rows
        n_width = max(self.devices[name].w for name in N_ISLANDS[0] + N_ISLANDS[1])
        p_width = max(self.devices[name].w for name in P_ISLANDS[0] + P_ISLANDS[1])
        place_rows(self, n_width, p_width)
        self.height = snap(self.p_top + BAND_P, 0.01)
        gap = self.p_bottom - self.n_top
        low = self.n_top + rule("difftap.9")
        high = self.p_bottom - rule("difftap.8")
        self.well_edge = snap((low + high) / 2)
        assert gap > 0 and low <= high
        self.band_low = snap(self.n_bottom - PAD_TO_NDIFF)
        self.band_high = snap(self.p_top + PAD_TO_PDIFF)

        # met3 word lines, evenly spread
        for index, name in enumerate(LINE_ORDER):
            self.lines[name] = snap(self.height * (2 * index + 1) / 8)
        return self

    @property
    def area(self):
        return self.width * self.height


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def _licon_column(canvas, x, bottom, top):
    """Licons up a contact between bottom and top, with their li strip."""
    span = top - bottom - 2 * DIFF_ENC
    count = max(1, int((span - LICON) / (2 * LICON) + 1e-9) + 1)
    used = LICON + (count - 1) * 2 * LICON
    start = bottom + DIFF_ENC + (span - used) / 2
    ys = []
    for index in range(count):
        y0 = snap(start + index * 2 * LICON)
        canvas.box("licon", x - HALF_LICON, y0, x + HALF_LICON, y0 + LICON)
        ys.append(y0)
    li_bottom = ys[0] - rule("li.5")
    li_top = ys[-1] + LICON + rule("li.5")
    canvas.box("li", x - HALF_LICON, li_bottom, x + HALF_LICON, li_top)
    return li_bottom, li_top


def _row(canvas, plan, islands, bottom, kind):
    """Diffusion, gates and contact strips of one row."""
    contacts = plan.contacts
    strips = {}
    implant_boxes = []
    island_contacts = ((0, 1, 2, 3, 4), (5, 6))
    column = 0
    for names, indices in zip(islands, island_contacts):
        widths = [plan.devices[name].w for name in names]

        # diffusion; a wider device keeps its full width for a source or
        # drain length and steps down clear of the narrower neighbour's poly
        first, last = indices[0], indices[-1]
        for position, name in enumerate(names):
            device = plan.devices[name]
            gate = plan.gates[column + position]
            if position == 0:
                x0 = contacts[first] - END_EXT
            else:
                neighbour = plan.devices[names[position - 1]]
                x0 = plan.gates[column + position - 1] + neighbour.l / 2
                if device.w > neighbour.w:
                    x0 += rule("poly.4") + 0.005
            if position == len(names) - 1:
                x1 = contacts[last] + END_EXT
            else:
                neighbour = plan.devices[names[position + 1]]
                x1 = plan.gates[column + position + 1] - neighbour.l / 2
                if device.w > neighbour.w:
                    x1 -= rule("poly.4") + 0.005
            canvas.box("diff", x0, bottom, x1, bottom + device.w)

        # contact strips
        for position, index in enumerate(indices):
            neighbours = widths[max(position - 1, 0):position + 1]
            strips[index] = _licon_column(canvas, contacts[index], bottom, bottom + min(neighbours))

        # threshold implant over low-threshold devices
        boxes = []
        for position, name in enumerate(names):
            device = plan.devices[name]
            if not _is_lvt(device):
                continue
            x0 = plan.gates[column + position] - device.l / 2 - rule("lvtn.4b")
            x1 = plan.gates[column + position] + device.l / 2 + rule("lvtn.4b")
            if position == 0 or _is_lvt(plan.devices[names[position - 1]]):
                x0 = contacts[indices[position]] - (END_EXT if position == 0 else 0)
            if position == len(names) - 1 or _is_lvt(plan.devices[names[position + 1]]):
                x1 = contacts[indices[position + 1]] + (END_EXT if position == len(names) - 1 else 0)
            boxes.append([x0, x1, max(widths)])
        implant_boxes += _merge_spans(boxes)
        column += len(names)

    # lvtn reaches the side edges from an end device, so that mirrored copies
    # merge rather than fall inside lvtn.2, and bridges a narrow gap
    implant_boxes = _merge_spans(implant_boxes, bridge=rule("lvtn.1a"))
    if implant_boxes and abs(implant_boxes[0][0] - (contacts[0] - END_EXT)) < 1e-9:
        implant_boxes[0][0] = 0
    if implant_boxes and abs(implant_boxes[-1][1] - (contacts[6] + END_EXT)) < 1e-9:
        implant_boxes[-1][1] = plan.width
    for x0, x1, height in implant_boxes:
        canvas.box("lvtn", x0, bottom - rule("lvtn.4b"), x1, bottom + height + rule("lvtn.4b"))
    return strips


def _merge_spans(boxes, bridge=0.0):
    """Join [x0, x1, height] spans that touch or lie closer than bridge."""
    merged = []
    for box in sorted(boxes):
        if merged and box[0] - merged[-1][1] < bridge + 1e-9:
            merged[-1][1] = max(merged[-1][1], box[1])
            merged[-1][2] = max(merged[-1][2], box[2])
        else:
            merged.append(list(box))
    return merged


def _gap_gate(canvas, plan, column, n_device, p_device):
    """Poly of a gate shared by both rows, nfet part then pfet part."""
    x = plan.gates[column]
    middle = (plan.pad_low + plan.pad_high) / 2
    canvas.box("poly", x - n_device.l / 2, plan.n_bottom - rule("poly.8"),
               x + n_device.l / 2, middle)
    canvas.box("poly", x - p_device.l / 2, middle,
               x + p_device.l / 2, plan.p_bottom + p_device.w + rule("poly.8"))


def _band_gate(canvas, plan, column, device, row_bottom, pad_y, below):
    """Poly of a transmission gate, contacted in the band outside its row."""
    x = plan.gates[column]
    half = device.l / 2
    if below:
        canvas.box("poly", x - half, pad_y - PAD_POLY, x + half, pad_y + PAD_POLY)
        canvas.box("poly", x - half, pad_y, x + half, row_bottom + device.w + rule("poly.8"))
    else:
        canvas.box("poly", x - half, row_bottom - rule("poly.8"), x + half, pad_y)
        canvas.box("poly", x - half, pad_y - PAD_POLY, x + half, pad_y + PAD_POLY)
    _poly_contact(canvas, x, pad_y, horizontal=True)


def _poly_contact(canvas, x, y, horizontal):
    canvas.box("licon", x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON)
    if horizontal:
        canvas.box("li", x - HALF_LICON - 0.085, y - HALF_LICON, x + HALF_LICON + 0.085, y + HALF_LICON)
    else:
        canvas.box("li", x - HALF_LICON, y - HALF_LICON - rule("li.5"),
                   x + HALF_LICON, y + HALF_LICON + rule("li.5"))


def _mcon(canvas, x, y):
    canvas.box("mcon", x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON)


def _via1(canvas, x, y):
    half = rule("via.1a") / 2
    canvas.box("via1", x - half, y - half, x + half, y + half)


def _via2(canvas, x, y):
    half = rule("via2.1a") / 2
    canvas.box("via2", x - half, y - half, x + half, y + half)


def _stack(canvas, plan, gate_x, pad_y, track_x, line_y):
    """Band poly contact up to a met3 word line."""
    _mcon(canvas, gate_x, pad_y)
    canvas.box("met1", min(gate_x, track_x) - M1_PAD_X, pad_y - M1_PAD_Y,
               max(gate_x, track_x) + M1_PAD_X, pad_y + M1_PAD_Y)
    _via1(canvas, track_x, pad_y)
    low = min(pad_y - VIA1_PAD_Y, line_y - VIA2_PAD_Y)
    high = max(pad_y + VIA1_PAD_Y, line_y + VIA2_PAD_Y)
    canvas.box("met2", track_x - TRACK_HALF, low, track_x + TRACK_HALF, high)
    _via2(canvas, track_x, line_y)


def draw(plan, canvas):
    devices = plan.devices
    width, height = plan.width, plan.height
    contacts, gates, tracks = plan.contacts, plan.gates, plan.tracks

    # -----------------------------------------------------------------------
    # Wells and implants
    # -----------------------------------------------------------------------
    canvas.box("nwell", 0, plan.well_edge, width, height)
    canvas.box("nsdm", 0, plan.n_bottom - rule("nsd.enc"), width, plan.well_edge)
    canvas.box("psdm", 0, plan.well_edge, width, plan.p_top + rule("nsd.enc"))

    # -----------------------------------------------------------------------
    # Rows
    # -----------------------------------------------------------------------
    n_strips = _row(canvas, plan, N_ISLANDS, plan.n_bottom, "n")
    p_strips = _row(canvas, plan, P_ISLANDS, plan.p_bottom, "p")

    # -----------------------------------------------------------------------
    # Inverter gates, contacted in the gap
    # -----------------------------------------------------------------------
    _gap_gate(canvas, plan, 0, devices["MN1"], devices["MP1"])
    _gap_gate(canvas, plan, 1, devices["MN2"], devices["MP2"])
    _poly_contact(canvas, gates[0], plan.pad_low, horizontal=False)
    _poly_contact(canvas, gates[1], plan.pad_high, horizontal=False)
    canvas.box("npc", gates[0] - NPC_HALF, plan.pad_low - NPC_HALF,
               gates[1] + NPC_HALF, plan.pad_high + NPC_HALF)

    # -----------------------------------------------------------------------
    # Transmission gates, contacted in the bands
    # -----------------------------------------------------------------------
    for column, (n_name, p_name) in zip((2, 3, 4), (("MNH", "MPH"), ("MNW", "MPW"), ("MNR", "MPR"))):
        _band_gate(canvas, plan, column, devices[n_name], plan.n_bottom, plan.band_low, below=True)
        _band_gate(canvas, plan, column, devices[p_name], plan.p_bottom, plan.band_high, below=False)
    canvas.box("npc", gates[2] - NPC_HALF, plan.band_low - NPC_HALF,
               gates[4] + NPC_HALF, plan.band_low + NPC_HALF)
    canvas.box("npc", gates[2] - NPC_HALF, plan.band_high - NPC_HALF,
               gates[4] + NPC_HALF, plan.band_high + NPC_HALF)

    # -----------------------------------------------------------------------
    # Straps across the gap
    # -----------------------------------------------------------------------
    for index in (0, 2, 3, 4, 5, 6):
        canvas.box("li", contacts[index] - HALF_LICON, n_strips[index][1],
                   contacts[index] + HALF_LICON, p_strips[index][0])

    # QB to the gate of inverter 2
    canvas.box("li", contacts[0] - HALF_LICON, plan.pad_high - HALF_LICON,
               gates[1] + HALF_LICON, plan.pad_high + HALF_LICON)
    canvas.label("li", "QB", contacts[0], plan.pad_high)
    canvas.label("li", "X", contacts[2], (plan.pad_low + plan.pad_high) / 2)

    # Q to the gate of inverter 1 and to the read gate, in met1
    for x in (gates[0], contacts[3], contacts[5]):
        _mcon(canvas, x, plan.pad_low)
    canvas.box("met1", gates[0] - M1_PAD_X + 0.015, plan.pad_low - M1_LINE,
               contacts[5] + M1_PAD_X - 0.015, plan.pad_low + M1_LINE)
    canvas.label("met1", "Q", contacts[3], plan.pad_low)

    # -----------------------------------------------------------------------
    # Taps and rails
    # -----------------------------------------------------------------------
    tap_x0 = EDGE_DIFF
    tap_x1 = snap(min(gates[2] - HALF_LICON - 0.085 - rule("li.3") - 0.05,
                      gates[2] - plan.column_length(2) / 2 - rule("poly.5") - 0.05))
    _tap(canvas, tap_x0, tap_x1, TAP_EDGE_P, TAP_EDGE_P + TAP_HEIGHT,
         implant="psdm", implant_box=(0, 0, tap_x1 + rule("nsd.enc"), TAP_EDGE_P + TAP_HEIGHT + rule("nsd.enc")),
         li_to=0)
    _tap(canvas, tap_x0, tap_x1, height - TAP_EDGE_N - TAP_HEIGHT, height - TAP_EDGE_N,
         implant="nsdm", implant_box=(0, height - TAP_EDGE_N - TAP_HEIGHT - rule("nsd.enc"), tap_x1 + rule("nsd.enc"), height),
         li_to=height)
    canvas.box("li", contacts[1] - HALF_LICON, TAP_EDGE_P + TAP_HEIGHT / 2,
               contacts[1] + HALF_LICON, n_strips[1][0] + 0.01)
    canvas.box("li", contacts[1] - HALF_LICON, p_strips[1][1] - 0.01,
               contacts[1] + HALF_LICON, height - TAP_EDGE_N - TAP_HEIGHT / 2)

    canvas.box("met1", 0, 0, width, RAIL)
    canvas.box("met1", 0, height - RAIL, width, height)
    canvas.label("met1", "VSS", width / 2, RAIL / 2)
    canvas.label("met1", "VDD", width / 2, height - RAIL / 2)
    x = tap_x0 + 0.2
    while x + HALF_LICON + 0.1 < tap_x1:
        _mcon(canvas, x, RAIL_MCON)
        _mcon(canvas, x, height - RAIL_MCON)
        x += 0.38

    # supply met2 on both side edges
    canvas.box("met2", 0, 0, EDGE_MET2, height)
    canvas.box("met2", width - EDGE_MET2, 0, width, height)
    _via1(canvas, EDGE_MET2 / 2, RAIL_VIA)
    _via1(canvas, width - EDGE_MET2 / 2, height - RAIL_VIA)

    # -----------------------------------------------------------------------
    # Data lines
    # -----------------------------------------------------------------------
    for net, index in (("DIN", 4), ("DOUT", 6)):
        track = tracks[net]
        _mcon(canvas, contacts[index], plan.pad_high)
        canvas.box("met1", min(contacts[index], track) - M1_PAD_X, plan.pad_high - M1_PAD_Y,
                   max(contacts[index], track) + M1_PAD_X, plan.pad_high + M1_PAD_Y)
        _via1(canvas, track, plan.pad_high)
        canvas.box("met2", track - SIGNAL_MET2, 0, track + SIGNAL_MET2, height)
        canvas.box("met2", track - VIA1_PAD_X, plan.pad_high - VIA1_PAD_Y,
                   track + VIA1_PAD_X, plan.pad_high + VIA1_PAD_Y)
        canvas.label("met2", net, track, plan.pad_high)

    # -----------------------------------------------------------------------
    # Word lines
    # -----------------------------------------------------------------------
    for name, y in plan.lines.items():
        canvas.box("met3", 0, y - MET3_HALF, width, y + MET3_HALF)
        canvas.label("met3", name, width / 2, y)

    lines = plan.lines
    _stack(canvas, plan, gates[2], plan.band_low, tracks["T3"], lines[GATE_LINES["MNH"]])
    _stack(canvas, plan, gates[2], plan.band_high, tracks["T3"], lines[GATE_LINES["MPH"]])
    _stack(canvas, plan, gates[3], plan.band_low, tracks["T4N"], lines[GATE_LINES["MNW"]])
    _stack(canvas, plan, gates[3], plan.band_high, tracks["T4P"], lines[GATE_LINES["MPW"]])
    _stack(canvas, plan, gates[4], plan.band_low, tracks["T5"], lines[GATE_LINES["MNR"]])
    _stack(canvas, plan, gates[4], plan.band_high, tracks["T5"], lines[GATE_LINES["MPR"]])

    canvas.box("boundary", 0, 0, width, height)


def _tap(canvas, x0, x1, y0, y1, implant, implant_box, li_to):
    canvas.box("tap", x0, y0, x1, y1)
    canvas.box(implant, *implant_box)
    y = (y0 + y1) / 2
    x = x0 + rule("licon.7")
    while x + LICON + rule("licon.7") <= x1 + 1e-9:
        canvas.box("licon", x, y - HALF_LICON, x + LICON, y + HALF_LICON)
        x += 2 * LICON
    li_low = min(li_to, y - HALF_LICON)
    li_high = max(li_to, y + HALF_LICON)
    canvas.box("li", x0, li_low, x1, li_high)


def build(devices, layout=None):
    """Plan and draw the cell; returns (layout, plan)."""
    plan = Plan(devices=devices).solve()
    canvas = Canvas("sram10t", layout)
    draw(plan, canvas)
    return canvas.layout, plan
