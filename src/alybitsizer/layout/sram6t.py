# ---------------------------------------------------------------------------
# sram6t.py  Floorplan and drawing of the 6T peer cell
# ---------------------------------------------------------------------------
# From the VSS edge up the cell holds the word-line pads on either side of
# the p-tap, the nfet row BL|A1|Q|2|VSS|1|QB|A2|BLB, the gap with the gate
# contact of inverter 1, the pfet row Q|2|VDD|1|QB, then the gate contact
# of inverter 2 beside the n-tap. Q reaches inverter 1 in li across the
# gap, and QB reaches inverter 2 in met1 over the pfet row.

from dataclasses import dataclass, field

from .canvas import Canvas, snap
from .rules import rule
from .sram10t import (
    END_EXT, GATE_CLEAR, HALF, ISLAND_GAP,
    LAND_X, LAND_Y, LI_LONG, LICON, M1_SPACE, M2_VIA1_X, M2_VIA1_Y, MCON_X,
    MCON_Y, NPC_HALF, PAD_HALF, PAD_TO_NDIFF, PAD_TO_PDIFF, RAIL, RAIL_WIDE,
    SEAM_DIFF, SEAM_MARGIN, SEAM_MCON, STRAP_CLEAR,
    TAP_N_EDGE, TAP_P_EDGE, TAP_N_HEIGHT, TRACK_HALF, island_lvtn, lvtn_joins, place_pfet_row,
    PlanError, _is_lvt, _island, _row_lvtn, _mcon, _merge_spans, _npc, _pad,
    _positions, _tap, _via1, pair_clear,
)

CELL_NAME = "sram6t"

# ---------------------------------------------------------------------------
# Dimensions from the rule table
# ---------------------------------------------------------------------------

# gate pad centre to the VSS or VDD edge
SEAM_GATE = max(RAIL + M1_SPACE + MCON_Y,
                PAD_HALF + rule("poly.2") / 2,
                NPC_HALF + rule("npc.2") / 2,
                LI_LONG + rule("li.3") / 2)

PAD_OVER_PDIFF = max(PAD_TO_PDIFF, LI_LONG + rule("li.3"))  # pad li clear of the pfet contacts
TAP_P_MIN = TAP_P_EDGE + TAP_N_HEIGHT                       # top of a p-tap one licon high
WORD_RISE = RAIL_WIDE + M1_SPACE                            # word line over the wide VSS rail
WIRE = rule("m1.1")
MCON_PITCH = LICON + rule("ct.2")
IMPLANT = rule("nsd.enc")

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


def _floor(value):
    """Round down to the manufacturing grid."""
    return -snap(-value)


@dataclass
class Plan:
    """Every coordinate of the cell, in um, from one set of sizes."""

    devices: dict
    gates: list = field(default_factory=list)        # x of columns c0..c3
    contacts: list = field(default_factory=list)     # x of contacts s0..s4
    lvtn: dict = field(default_factory=dict)         # low-threshold spans of each row
    width: float = 0.0
    height: float = 0.0

    def column_devices(self, column):
        return [self.devices[name] for name in (N_ROW[column], P_ROW[column]) if name]

    def column_length(self, column):
        return max(device.l for device in self.column_devices(column))

    def contact_clear(self, left, right):
        """Gate edge to contact centre between columns left and right."""
        return max([GATE_CLEAR] + [pair_clear(self.devices[row[left]], self.devices[row[right]])
                                   for row in (N_ROW, P_ROW)
                                   if row[left] is not None and row[right] is not None])

    # -----------------------------------------------------------------------
    # Columns, left to right
    # -----------------------------------------------------------------------
    def _columns(self):
        lengths = [self.column_length(column) for column in range(4)]

        # The gap pad of c2 keeps li spacing to the contacts on both sides,
        # and the top pad of c1 to the VDD strap on its right.
        contacts = [snap(SEAM_DIFF + END_EXT)]
        gates = []
        for column in range(4):
            left = contacts[-1]
            clear_left = GATE_CLEAR if column == 0 else self.contact_clear(column - 1, column)
            gate = left + clear_left + lengths[column] / 2
            if column == 2:
                gate = max(gate, left + STRAP_CLEAR)
            gate = snap(gate)
            clear_right = GATE_CLEAR if column == 3 else self.contact_clear(column, column + 1)
            right = gate + lengths[column] / 2 + clear_right
            if column in (1, 2):
                right = max(right, gate + STRAP_CLEAR)
            gates.append(gate)
            contacts.append(snap(right))
        self.gates = gates
        self.contacts = contacts
        self.width = snap(contacts[4] + END_EXT + SEAM_DIFF, 0.01)

    # -----------------------------------------------------------------------
    # Rows and bands, bottom up
    # -----------------------------------------------------------------------
    def _rows(self):
        n_width = max(self.devices[name].w for name in N_ROW)
        p_width = max(self.devices[name].w for name in P_ROW if name)

        self.pad_word = snap(SEAM_GATE)
        self.n_bottom = snap(max(self.pad_word + PAD_TO_NDIFF, TAP_P_MIN + ISLAND_GAP))
        self.n_top = self.n_bottom + n_width

        self._lvtn_spans()
        place_pfet_row(self, p_width)
        self.pad_top = snap(self.p_top + PAD_OVER_PDIFF)
        self.height = snap(max(self.pad_top + SEAM_GATE,
                               self.p_top + ISLAND_GAP + TAP_N_HEIGHT + TAP_N_EDGE), 0.01)

    def _lvtn_spans(self):
        """Low-threshold spans of each row, and whether they join across the gap."""
        contacts = self.contacts
        islands = {"n": (N_ROW, (0, 1, 2, 3, 4), 0), "p": (P_ROW[1:3], (1, 2, 3), 1)}
        for row, (names, indices, first_column) in islands.items():
            spans = _merge_spans(island_lvtn(self, names, indices, first_column),
                                 bridge=rule("lvtn.1a"))

            # a span that reaches a bit-line end reaches the side edge, so
            # that mirrored copies merge rather than fall inside lvtn.2
            if row == "n" and spans:
                if abs(spans[0][0] - (contacts[0] - END_EXT)) < 1e-9:
                    spans[0][0] = 0.0
                if abs(spans[-1][1] - (contacts[4] + END_EXT)) < 1e-9:
                    spans[-1][1] = self.width
            self.lvtn[row] = spans

        self.lvtn_shared = lvtn_joins(self.lvtn["n"], self.lvtn["p"])

    # -----------------------------------------------------------------------
    # Taps and rail contacts
    # -----------------------------------------------------------------------
    def _tap_clear(self, column, li_half):
        """Gate column to the near edge of a tap beside its pad."""
        return max(li_half + rule("li.3"),
                   HALF + rule("licon.14"),
                   max(PAD_HALF, self.column_length(column) / 2) + max(rule("poly.5"), IMPLANT))

    def _taps(self):
        width, height = self.width, self.height
        c0, c1, c3 = self.gates[0], self.gates[1], self.gates[3]

        # p-tap between the word-line pads, inside the VSS edge
        self.tap_p = (snap(c0 + self._tap_clear(0, LI_LONG)), TAP_P_EDGE,
                      _floor(c3 - self._tap_clear(3, LI_LONG)), round(self.n_bottom - ISLAND_GAP, 6))
        land = MCON_X + M1_SPACE + MCON_X
        self.mcons_p = _positions(max(self.tap_p[0] + HALF, c0 + land),
                                  min(self.tap_p[2] - HALF, c3 - land), MCON_PITCH)

        # n-tap right of the top pad, up to the right edge
        self.tap_n = (snap(c1 + self._tap_clear(1, HALF)), snap(height - TAP_N_EDGE - TAP_N_HEIGHT),
                      _floor(width - TAP_N_EDGE), snap(height - TAP_N_EDGE))
        self.mcons_n = _positions(max(self.tap_n[0] + HALF, c1 + land),
                                  min(self.tap_n[2] - HALF, width - SEAM_MCON), MCON_PITCH)
        if not self.mcons_p or not self.mcons_n:
            raise PlanError("a tap holds no mcon to its rail")
        if self.contacts[2] + HALF <= self.tap_n[0]:
            raise PlanError("the VDD strap misses the n-tap")

    def solve(self):
        self._columns()
        self._rows()
        self._taps()
        return self

    @property
    def area(self):
        return self.width * self.height


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------


def draw(plan, canvas):
    devices = plan.devices
    width, height = plan.width, plan.height
    contacts, gates = plan.contacts, plan.gates
    tap_p, tap_n = plan.tap_p, plan.tap_n
    endcap = rule("poly.8")

    # -----------------------------------------------------------------------
    # Wells and implants
    # -----------------------------------------------------------------------
    p_box = (tap_p[0] - IMPLANT, tap_p[2] + IMPLANT, tap_p[3] + IMPLANT)
    n_box = (tap_n[0] - IMPLANT, tap_n[1] - IMPLANT)
    canvas.box("nwell", 0, plan.well_edge, width, height)
    canvas.box("nsdm", 0, 0, p_box[0], p_box[2])
    canvas.box("nsdm", p_box[1], 0, width, p_box[2])
    canvas.box("psdm", p_box[0], 0, p_box[1], p_box[2])
    canvas.box("nsdm", 0, p_box[2], width, plan.well_edge)
    canvas.box("psdm", 0, plan.well_edge, width, n_box[1])
    canvas.box("psdm", 0, n_box[1], n_box[0], height)
    canvas.box("nsdm", n_box[0], n_box[1], width, height)
    _row_lvtn(canvas, plan)

    # -----------------------------------------------------------------------
    # Rows
    # -----------------------------------------------------------------------
    n_ends = _island(canvas, plan, N_ROW, (0, 1, 2, 3, 4), 0, plan.n_bottom)
    p_ends = _island(canvas, plan, P_ROW[1:3], (1, 2, 3), 1, plan.p_bottom)

    # -----------------------------------------------------------------------
    # Gates
    # -----------------------------------------------------------------------
    # inverter 2 contacted above the pfet row, inverter 1 in the gap
    for column, pad_y in ((1, plan.pad_top), (2, plan.pad_gap)):
        x = gates[column]
        n_device, p_device = devices[N_ROW[column]], devices[P_ROW[column]]
        top = pad_y + PAD_HALF if column == 1 else plan.p_top + endcap
        canvas.box("poly", x - n_device.l / 2, plan.n_bottom - endcap, x + n_device.l / 2, plan.pad_gap)
        canvas.box("poly", x - p_device.l / 2, plan.pad_gap, x + p_device.l / 2, top)
        _pad(canvas, x, pad_y, along="y")
        _npc(canvas, [x], pad_y)

    # access gates contacted below the nfet row
    for column in (0, 3):
        device = devices[N_ROW[column]]
        x = gates[column]
        canvas.box("poly", x - device.l / 2, plan.pad_word - PAD_HALF,
                   x + device.l / 2, plan.n_bottom + device.w + endcap)
        _pad(canvas, x, plan.pad_word, along="x")
    _npc(canvas, [gates[0], gates[3]], plan.pad_word)

    # -----------------------------------------------------------------------
    # Storage nodes
    # -----------------------------------------------------------------------
    for index in (1, 3):
        canvas.box("li", contacts[index] - HALF, n_ends[index][1],
                   contacts[index] + HALF, p_ends[index][0])

    # Q to inverter 1 in li across the gap
    canvas.box("li", contacts[1] - HALF, plan.pad_gap - HALF, gates[2], plan.pad_gap + HALF)
    canvas.label("li", "Q", contacts[1], plan.pad_gap)
    canvas.label("li", "QB", contacts[3], plan.pad_gap)

    # QB to inverter 2 in met1 from the pfet contact
    q_p = plan.q_p
    _mcon(canvas, contacts[3], q_p)
    canvas.box("met1", gates[1] - MCON_Y, q_p - MCON_Y, contacts[3] + MCON_X, q_p + MCON_Y)
    canvas.box("met1", gates[1] - MCON_Y, q_p - MCON_Y, gates[1] + MCON_Y, plan.pad_top)
    canvas.box("met1", gates[1] - MCON_X, plan.pad_top - MCON_Y,
               gates[1] + MCON_X, plan.pad_top + MCON_Y)
    _mcon(canvas, gates[1], plan.pad_top)

    # -----------------------------------------------------------------------
    # Taps and rails
    # -----------------------------------------------------------------------
    vss = contacts[2]
    _tap(canvas, tap_p)
    _tap(canvas, tap_n)
    canvas.box("li", tap_p[0], 0, tap_p[2], tap_p[3])
    canvas.box("li", min(tap_n[0], vss - HALF), tap_n[1], tap_n[2], height - SEAM_MCON + HALF)
    canvas.box("li", vss - HALF, tap_p[3], vss + HALF, n_ends[2][0])
    canvas.box("li", vss - HALF, p_ends[2][1], vss + HALF, tap_n[1])
    for x in plan.mcons_p:
        _mcon(canvas, x, SEAM_MCON)
    for x in plan.mcons_n:
        _mcon(canvas, x, height - SEAM_MCON)

    canvas.box("met1", 0, 0, width, RAIL)
    canvas.box("met1", 0, height - RAIL, width, height)
    canvas.box("met1", plan.mcons_p[0] - MCON_X, 0, plan.mcons_p[-1] + MCON_X, RAIL_WIDE)
    canvas.box("met1", plan.mcons_n[0] - MCON_X, height - RAIL_WIDE, width, height)
    canvas.label("met1", "VSS", width / 2, RAIL / 2)
    canvas.label("met1", "VDD", width / 2, height - RAIL / 2)

    # -----------------------------------------------------------------------
    # Bit lines
    # -----------------------------------------------------------------------
    for net, index in BIT_LINES:
        x, y = contacts[index], plan.q_n
        _mcon(canvas, x, y)
        canvas.box("met1", x - LAND_X, y - LAND_Y, x + LAND_X, y + LAND_Y)
        _via1(canvas, x, y)
        canvas.box("met2", x - M2_VIA1_X, y - M2_VIA1_Y, x + M2_VIA1_X, y + M2_VIA1_Y)
        canvas.box("met2", x - TRACK_HALF, 0, x + TRACK_HALF, height)
        canvas.label("met2", net, x, y)

    # -----------------------------------------------------------------------
    # Word line
    # -----------------------------------------------------------------------
    # The line sits low at the pads and rises over the wide part of the
    # VSS rail between them.
    y = plan.pad_word
    canvas.box("met1", 0, y - MCON_Y, gates[0] + MCON_X, y + MCON_Y)
    canvas.box("met1", gates[3] - MCON_X, y - MCON_Y, width, y + MCON_Y)
    canvas.box("met1", gates[0], WORD_RISE, gates[3], WORD_RISE + WIRE)
    for column in (0, 3):
        _mcon(canvas, gates[column], y)
    canvas.label("met1", "WL", gates[0], y)

    canvas.box("boundary", 0, 0, width, height)


def build(devices, layout=None):
    """Plan and draw the cell; returns (layout, plan)."""
    plan = Plan(devices=devices).solve()
    canvas = Canvas(CELL_NAME, layout)
    draw(plan, canvas)
    return canvas.layout, plan
