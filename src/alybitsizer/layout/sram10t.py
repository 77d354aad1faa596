# ---------------------------------------------------------------------------
# sram10t.py  Floorplan and drawing of the 10T bitcell
# ---------------------------------------------------------------------------
# From the VSS edge up the cell holds the read nfet MNR alone, the nfet row
# QB|1|VSS|2|X|H|Q|W|DIN and the pfet row QB|1|VDD|2|X|H|Q|W|DIN, then the
# island Q|R|DOUT. Inverter 1 is contacted below the nfet row, over the Q
# contact of MNR, and inverter 2 in the gap between the rows. Every
# transmission gate is contacted in the band outside its row.

from dataclasses import dataclass, field

from .. import sizes
from .canvas import GRID, Canvas, snap
from .rules import rule


class PlanError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Dimensions from the rule table
# ---------------------------------------------------------------------------

LICON = rule("licon.1")
HALF = LICON / 2
END_EXT = HALF + rule("licon.5c")                      # contact centre to island end
INSET = rule("li.5")                                   # licon inside a row edge, li flush with it
GATE_CLEAR = rule("licon.11") + HALF                   # gate edge to contact centre
STRAP_CLEAR = rule("li.1") + rule("li.3")              # pad centre to a li column's centre
PAD_TO_NDIFF = rule("licon.14") + HALF
PAD_TO_PDIFF = rule("licon.9") + HALF
PAD_HALF = HALF + rule("licon.8a")
LI_LONG = HALF + rule("li.5")                          # half length of a pad's li
NPC_HALF = HALF + rule("licon.15")
OVER_GATE = rule("poly.8") + rule("poly.2") + PAD_HALF  # diff edge to a pad over another gate
LVT_CLEAR = rule("lvtn.4b") + rule("lvtn.3c")
STEP_CLEAR = rule("poly.7") + rule("poly.4") + GRID
EDGE_PDIFF = rule("difftap.8")                         # nwell of a lone cell ends at its edge
ISLAND_GAP = rule("difftap.3")
TAP_ENCLOSURE = rule("licon.7")
TAP_MIN = LICON + 2 * rule("licon.5c")                 # tap across its licons
TAP_N_HEIGHT = LICON + 2 * rule("licon.5a")
TAP_N_EDGE = rule("difftap.10")
GATE_TO_TAP = rule("poly.6")
GAP_SHARED_LVTN = PAD_TO_NDIFF + PAD_TO_PDIFF
GAP_SPLIT_LVTN = 2 * rule("lvtn.4b") + rule("lvtn.1a")

MCON_X = HALF + rule("m1.5")                           # met1 over mcon, long and short half
MCON_Y = HALF + rule("m1.4")
VIA1_HALF = rule("via.1a") / 2
LAND_X = max(MCON_X, VIA1_HALF + rule("via.5a"))       # met1 under mcon and via1
LAND_Y = max(MCON_Y, VIA1_HALF + rule("via.4a"))
M2_VIA1_X = VIA1_HALF + rule("m2.4")
M2_VIA1_Y = VIA1_HALF + rule("m2.5")
VIA2_HALF = rule("via2.1a") / 2
M2_VIA2_X = VIA2_HALF + rule("via2.4")
M2_VIA2_Y = VIA2_HALF + rule("via2.5")
TRACK_HALF = rule("m2.1") / 2
MET3_HALF = max(rule("m3.1") / 2, VIA2_HALF + rule("m3.4"))
M1_SPACE = rule("m1.2")
M2_SPACE = rule("m2.2")
RAIL = rule("m1.1")                                    # half rail inside the cell
STRIP = rule("m2.1")                                   # supply met2 inside the cell

# Same-net shapes that face a mirrored copy across a seam keep this much
# over their spacing rule, so that no seam sits exactly at a rule.
SEAM_MARGIN = 0.02
SEAM_MCON = rule("ct.2") / 2 + SEAM_MARGIN + HALF
SEAM_VIA = rule("via.2") / 2 + SEAM_MARGIN + VIA1_HALF
SEAM_LICON = rule("licon.2") / 2 + SEAM_MARGIN + HALF
SEAM_DIFF = (ISLAND_GAP + SEAM_MARGIN) / 2

# The p-tap ends this far inside the VSS and side edges, so that the psdm
# drawn to the edge encloses it in a lone cell and at the edge of an array
# (psd.5a), and mirrored copies keep difftap.3 and the margin apart.
TAP_P_EDGE = max(rule("nsd.enc"), SEAM_DIFF)
RAIL_WIDE = max(SEAM_MCON + HALF + rule("m1.4"), SEAM_VIA + VIA1_HALF + rule("via.4a"))
STRIP_WIDE = SEAM_VIA + VIA1_HALF + rule("m2.4")
SEAM_PAD = max(RAIL + M1_SPACE + LAND_Y,
               PAD_HALF + rule("poly.2") / 2,
               M2_VIA2_Y + M2_SPACE / 2,
               MET3_HALF + rule("m3.2") / 2)

# The gate contact of MNR sits nearer the VSS edge than its stack, which
# climbs on li to clear the rail, and its npc joins the mirrored copy's.
TAP_TO_STACK = LAND_X + M1_SPACE + MCON_X - HALF       # stack centre to the p-tap, past its rail mcons
SEAM_POLY_PAD = max(PAD_HALF + rule("poly.2") / 2, LI_LONG + rule("li.3") / 2,
                    HALF + rule("licon.2") / 2)


N_ROW = ("MN1", "MN2", "MNH", "MNW")
P_ROW = ("MP1", "MP2", "MPH", "MPW")

# Word lines from the bottom of the cell to the top
LINE_ORDER = ("R", "WB", "W", "RB")


def _is_lvt(device):
    return device.flavour.endswith("_lvt")


def pair_clear(a, b):
    """Gate edge to contact centre between devices a and b of one island."""
    clear = GATE_CLEAR
    if _is_lvt(a) != _is_lvt(b):
        clear = max(clear, snap(LVT_CLEAR / 2))
    if abs(a.w - b.w) > 1e-9:
        clear = max(clear, STEP_CLEAR / 2)
    return clear


def _merge_spans(spans, bridge=0.0):
    """Join [x0, x1] spans that touch or lie closer than bridge."""
    merged = []
    for span in sorted(spans):
        if merged and span[0] - merged[-1][1] < bridge + 1e-9:
            merged[-1][1] = max(merged[-1][1], span[1])
        else:
            merged.append(list(span))
    return merged


def island_lvtn(plan, names, indices, first_column):
    """[x0, x1] over each low-threshold device of one island, reaching the
    contact beside it where the neighbour is low-threshold too."""
    gates, contacts = plan.gates, plan.contacts
    last = len(names) - 1
    spans = []
    for position, name in enumerate(names):
        device = plan.devices[name]
        if not _is_lvt(device):
            continue
        gate = gates[first_column + position]
        x0 = gate - device.l / 2 - rule("lvtn.4b")
        x1 = gate + device.l / 2 + rule("lvtn.4b")
        if position == 0 or _is_lvt(plan.devices[names[position - 1]]):
            x0 = contacts[indices[position]] - (END_EXT if position == 0 else 0)
        if position == last or _is_lvt(plan.devices[names[position + 1]]):
            x1 = contacts[indices[position + 1]] + (END_EXT if position == last else 0)
        spans.append([x0, x1])
    return spans


def lvtn_joins(n_spans, p_spans):
    """Whether the low-threshold spans of two rows may join across the gap.

    They may where every pair that lies within lvtn.1a overlaps by at least
    lvtn.1a.
    """
    for n_span in n_spans:
        for p_span in p_spans:
            overlap = min(n_span[1], p_span[1]) - max(n_span[0], p_span[0])
            if -rule("lvtn.1a") < overlap < rule("lvtn.1a") - 1e-9:
                return False
    return True


def place_pfet_row(plan, p_width):
    """The gap pad, the pfet row, the N-well edge and the Q mcon rows above n_top."""
    gap = GAP_SHARED_LVTN if plan.lvtn_shared else max(GAP_SHARED_LVTN, GAP_SPLIT_LVTN)
    plan.pad_gap = snap(plan.n_top + PAD_TO_NDIFF)
    plan.p_bottom = snap(plan.n_top + gap)
    plan.p_top = plan.p_bottom + p_width

    low = plan.n_top + rule("difftap.9")
    high = plan.p_bottom - rule("difftap.8")
    if low > high + 1e-9:
        raise PlanError("no room for the N-well edge between the rows")
    plan.well_edge = snap((low + high) / 2)

    plan.q_n = plan.n_bottom + sizes.W_MIN_UM / 2
    plan.q_p = plan.p_bottom + sizes.W_MIN_UM / 2


def _clear_of(x, others, distance):
    return all(abs(x - other) >= distance - 1e-9 for other in others)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@dataclass
class Plan:
    """Every coordinate of the cell, in um, from one set of sizes."""

    devices: dict
    gates: list = field(default_factory=list)        # x of columns c1..c5
    contacts: list = field(default_factory=list)     # x of contacts s0..s6
    tracks: dict = field(default_factory=dict)       # x of met2 tracks and stacks
    lines: dict = field(default_factory=dict)        # y of met3 word lines
    lvtn: dict = field(default_factory=dict)         # low-threshold spans of each row
    width: float = 0.0
    height: float = 0.0

    # half widths of the lines and supplies that an array pins
    track_half = TRACK_HALF
    line_half = MET3_HALF
    rail = RAIL
    strip = STRIP

    def column_devices(self, column):
        if column < 4:
            return self.devices[N_ROW[column]], self.devices[P_ROW[column]]
        return (self.devices["MPR"],)

    def column_length(self, column):
        return max(device.l for device in self.column_devices(column))

    def contact_clear(self, left, right):
        """Gate edge to contact centre between columns left and right of island 1."""
        return max(pair_clear(self.devices[row[left]], self.devices[row[right]])
                   for row in (N_ROW, P_ROW))

    # -----------------------------------------------------------------------
    # Columns, left to right
    # -----------------------------------------------------------------------
    def _columns(self):
        lengths = [self.column_length(column) for column in range(5)]
        mnr = self.devices["MNR"]

        contacts = [snap(EDGE_PDIFF + END_EXT)]
        gates = []
        for column in range(4):
            left = contacts[-1]
            clear_left = GATE_CLEAR if column == 0 else self.contact_clear(column - 1, column)
            gate = left + clear_left + lengths[column] / 2
            if column in (0, 1):
                gate = max(gate, left + STRAP_CLEAR)
            gate = snap(gate)
            clear_right = GATE_CLEAR if column == 3 else self.contact_clear(column, column + 1)
            right = gate + lengths[column] / 2 + clear_right
            if column in (0, 1):
                right = max(right, gate + STRAP_CLEAR)

            # The VSS column runs down across MNR, so it must keep clear
            # of the DOUT contact of a short read nfet.
            if column == 0:
                drain = gate + 2 * GATE_CLEAR + mnr.l
                if right > drain - STRAP_CLEAR:
                    right = max(right, drain + STRAP_CLEAR)
            gates.append(gate)
            contacts.append(snap(right))
        self.gates = gates
        self.contacts = contacts

        # met2 tracks right of column 4, then island 2
        c3, c4 = gates[2], gates[3]
        tracks = {"T3": c3, "T4N": c4}
        tracks["T4P"] = snap(c4 + M2_VIA1_X + M2_SPACE + M2_VIA2_X)
        tracks["DIN"] = snap(tracks["T4P"] + M2_VIA2_X + M2_SPACE + TRACK_HALF)
        s5 = contacts[4] + 2 * END_EXT + ISLAND_GAP
        gate5 = s5 + GATE_CLEAR + lengths[4] / 2
        gate5 = max(gate5, tracks["T4P"] + 2 * LAND_X + M1_SPACE)
        gate5 = snap(gate5)
        s5 = snap(gate5 - lengths[4] / 2 - GATE_CLEAR)
        s6 = snap(gate5 + lengths[4] / 2 + GATE_CLEAR)
        gates.append(gate5)
        contacts += [s5, s6]
        # the stack of MPR may sit left of its pad, clear of MPW's met1
        tracks["RB"] = snap(max(tracks["DIN"] + TRACK_HALF + M2_SPACE + M2_VIA2_X,
                                tracks["T4P"] + 2 * LAND_X + M1_SPACE,
                                tracks["T4P"] + M2_VIA1_X + M2_SPACE + M2_VIA2_X))
        tracks["DOUT"] = snap(max(tracks["RB"] + M2_VIA2_X + M2_SPACE + TRACK_HALF,
                                  tracks["DIN"] + TRACK_HALF + M2_SPACE + M2_VIA1_X,
                                  s5 + MCON_X + M1_SPACE + LAND_X))

        # DOUT steps left below the supply via1 of the VSS strip, so that only
        # its via1 landings set the width beside the strip
        tracks["DOUT_LOW"] = snap(max(tracks["DIN"] + 2 * TRACK_HALF + M2_SPACE,
                                      tracks["DOUT"] + M2_VIA1_X + STRIP - TRACK_HALF - STRIP_WIDE))
        tracks["DOUT_LOW"] = min(tracks["DOUT_LOW"], tracks["DOUT"])
        self.tracks = tracks

        # the read strip, with the gate stack of MNR nearest the middle of
        # its gate, or past its drain with the p-tap moved right
        self.mnr_source = gates[0]
        self.mnr_drain = snap(self.mnr_source + 2 * GATE_CLEAR + mnr.l)
        self.mnr_channel = (self.mnr_source + GATE_CLEAR, self.mnr_drain - GATE_CLEAR)
        tap_left = snap(self.mnr_drain + END_EXT + ISLAND_GAP)
        width = self._width(s6, tap_left)
        middle = sum(self.mnr_channel) / 2
        found = [x for x in self._stack_places(width) if x + TAP_TO_STACK <= tap_left + 1e-9]
        if found:
            stack = min(found, key=lambda x: abs(x - middle))
        else:
            beyond = [x for x in self._stack_places(width + 2.0) if x >= self.mnr_drain]
            if not beyond:
                raise PlanError("no room for the gate stack of MNR in the bottom band")
            stack = beyond[0]
            tap_left = snap(max(tap_left, stack + TAP_TO_STACK))
            width = self._width(s6, tap_left)
            if stack + M2_VIA2_X + M2_SPACE > width - STRIP_WIDE + 1e-9:
                raise PlanError("no room for the gate stack of MNR in the bottom band")
        tracks["R"] = stack
        self.tap_p_left = tap_left
        self.width = width

    def _width(self, s6, tap_left):
        tracks = self.tracks
        return snap(max(s6 + END_EXT + EDGE_PDIFF,
                        tracks["DOUT"] + M2_VIA1_X + M2_SPACE + STRIP,
                        tracks["DOUT_LOW"] + TRACK_HALF + M2_SPACE + STRIP_WIDE,
                        tap_left + TAP_MIN + TAP_P_EDGE,
                        tap_left + HALF + SEAM_MCON), 0.01)

    def _stack_places(self, width):
        """Grid points in the bottom band where the gate stack of MNR fits, tap aside."""
        vss = self.contacts[1]
        tracks = [self.tracks[name] for name in ("DIN", "DOUT", "DOUT_LOW")]
        places = []
        x = snap(STRIP + M2_SPACE + M2_VIA2_X)
        while x + M2_VIA2_X + M2_SPACE <= width - STRIP_WIDE + 1e-9:
            if (_clear_of(x, [vss], max(LI_LONG + rule("li.3") + HALF, LAND_X + M1_SPACE + MCON_X))
                    and _clear_of(x, [self.mnr_source, self.mnr_drain], STRAP_CLEAR)
                    and _clear_of(x, tracks, M2_VIA2_X + M2_SPACE + TRACK_HALF)):
                places.append(x)
            x = snap(x + GRID)
        return places

    # -----------------------------------------------------------------------
    # Rows and bands, bottom up
    # -----------------------------------------------------------------------
    def _rows(self):
        mnr = self.devices["MNR"]
        n_width = max(self.devices[name].w for name in N_ROW)
        p_width = max(self.devices[name].w for name in P_ROW + ("MPR",))

        self.pad_r = snap(SEAM_POLY_PAD)
        self.stack_r = snap(SEAM_PAD)
        self.mnr_bottom = snap(self.pad_r + PAD_TO_NDIFF)
        self.mnr_top = self.mnr_bottom + mnr.w
        self.pad_low = snap(self.mnr_top + OVER_GATE)
        self.n_bottom = snap(self.pad_low + PAD_TO_NDIFF)
        self.n_top = self.n_bottom + n_width

        self._lvtn_spans()
        place_pfet_row(self, p_width)
        self.pad_high = snap(self.p_top + PAD_TO_PDIFF)
        self.height = snap(max(self.pad_high + SEAM_PAD,
                               self.p_top + GATE_TO_TAP + TAP_N_HEIGHT + TAP_N_EDGE), 0.01)
        self.q_r = self.mnr_top - HALF
        for name, y in zip(LINE_ORDER, (self.stack_r, self.pad_low, self.pad_gap, self.pad_high)):
            self.lines[name] = y

    def _lvtn_spans(self):
        """Low-threshold spans of each row, and whether they join across the gap."""
        contacts = self.contacts
        rows = {
            "n": [(N_ROW, (0, 1, 2, 3, 4), 0)],
            "p": [(P_ROW, (0, 1, 2, 3, 4), 0), (("MPR",), (5, 6), 4)],
        }
        for row, islands in rows.items():
            spans = []
            for island in islands:
                spans += island_lvtn(self, *island)
            spans = _merge_spans(spans, bridge=rule("lvtn.1a"))

            # a span that reaches an end island reaches the side edge, so
            # that mirrored copies merge rather than fall inside lvtn.2
            if spans and abs(spans[0][0] - (contacts[0] - END_EXT)) < 1e-9:
                spans[0][0] = 0.0
            if row == "p" and spans and abs(spans[-1][1] - (contacts[6] + END_EXT)) < 1e-9:
                spans[-1][1] = self.width
            self.lvtn[row] = spans

        self.lvtn_shared = lvtn_joins(self.lvtn["n"], self.lvtn["p"])

    # -----------------------------------------------------------------------
    # Taps and the gate stack of MNR
    # -----------------------------------------------------------------------
    def _taps(self):
        width, height = self.width, self.height
        c3 = self.gates[2]
        hold_length = self.devices["MPH"].l

        right = min(c3 - LI_LONG - rule("li.3"),
                    c3 - max(PAD_HALF, hold_length / 2) - rule("poly.5"))
        self.tap_n = (snap(TAP_N_EDGE), snap(height - TAP_N_EDGE - TAP_N_HEIGHT),
                      round(right, 6), snap(height - TAP_N_EDGE))
        if self.tap_n[2] - self.tap_n[0] < LICON + 2 * TAP_ENCLOSURE - 1e-9:
            raise PlanError("no room for the n-tap left of the hold gate")
        mcon_last = min(self.tap_n[2] - HALF, c3 - LAND_X - M1_SPACE - MCON_X)
        self.mcons_n = _positions(max(SEAM_MCON, self.tap_n[0] + HALF), mcon_last,
                                  LICON + rule("ct.2"))

        # The VSS column takes its own mcon to the rail unless its li lands
        # on the p-tap's, and the tap's mcons keep clear of that one.
        vss = self.contacts[1]
        pitch = LICON + rule("ct.2")
        self.tap_p = (self.tap_p_left, TAP_P_EDGE, round(width - TAP_P_EDGE, 6), self.mnr_top)
        self.vss_mcon = vss + HALF < self.tap_p_left
        self.mcons_p = [x for x in _positions(self.tap_p_left + HALF, width - SEAM_MCON, pitch)
                        if not self.vss_mcon or abs(x - vss) >= pitch - 1e-9]
        if not self.mcons_n or not self.mcons_p:
            raise PlanError("a tap holds no mcon to its rail")


    def solve(self):
        self._columns()
        self._rows()
        self._taps()
        return self

    @property
    def area(self):
        return self.width * self.height

    def heights(self):
        """Height of each band and strip from the VSS edge up, in um."""
        marks = [("bottom band", self.mnr_bottom), ("read strip", self.mnr_top),
                 ("lower band", self.n_bottom), ("nfet row", self.n_top),
                 ("gap", self.p_bottom), ("pfet row", self.p_top), ("top band", self.height)]
        found, below = [], 0.0
        for name, top in marks:
            found.append((name, round(top - below, 3)))
            below = top
        return found

    def widths(self):
        """Width of each part from the VDD edge across, in um."""
        contacts = self.contacts
        marks = [("edge to island 1", contacts[0]), ("island 1", contacts[4]),
                 ("island gap and MPR", contacts[6]), ("MPR to edge", self.width)]
        found, left = [], 0.0
        for name, right in marks:
            found.append((name, round(right - left, 3)))
            left = right
        return found


def _positions(first, last, pitch):
    found = []
    x = snap(first)
    while x <= last + 1e-9:
        found.append(x)
        x = snap(x + pitch)
    return found


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

def _licons_up(canvas, x, bottom, top):
    """A column of licons between bottom and top, with li flush to both ends."""
    span = top - bottom - 2 * INSET
    count = max(1, int((span - LICON) / (2 * LICON) + 1e-9) + 1)
    used = LICON + (count - 1) * 2 * LICON
    start = bottom + INSET + (span - used) / 2
    for index in range(count):
        y0 = snap(start + index * 2 * LICON)
        canvas.box("licon", x - HALF, y0, x + HALF, y0 + LICON)
    canvas.box("li", x - HALF, bottom, x + HALF, top)


def _pad(canvas, x, y, along):
    """Poly licon with its li, long across x or along y."""
    canvas.box("poly", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
    canvas.box("licon", x - HALF, y - HALF, x + HALF, y + HALF)
    if along == "x":
        canvas.box("li", x - LI_LONG, y - HALF, x + LI_LONG, y + HALF)
    else:
        canvas.box("li", x - HALF, y - LI_LONG, x + HALF, y + LI_LONG)


def _mcon(canvas, x, y):
    canvas.box("mcon", x - HALF, y - HALF, x + HALF, y + HALF)


def _via1(canvas, x, y):
    canvas.box("via1", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)


def _via2(canvas, x, y):
    canvas.box("via2", x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF)


def _landing(canvas, x0, x1, y):
    """met1 from an mcon at x0 to a via1 at x1."""
    canvas.box("met1", min(x0, x1) - LAND_X, y - LAND_Y, max(x0, x1) + LAND_X, y + LAND_Y)


def _up_to_met3(canvas, x, y):
    """via1 and via2 stacked at one point, onto a met3 line."""
    _via1(canvas, x, y)
    canvas.box("met2", x - M2_VIA2_X, y - M2_VIA2_Y, x + M2_VIA2_X, y + M2_VIA2_Y)
    _via2(canvas, x, y)


def _track(canvas, x, y0, y1):
    """met2 from a via1 at y0 to a via2 on a met3 line at y1."""
    canvas.box("met2", x - M2_VIA1_X, y0 - M2_VIA1_Y, x + M2_VIA1_X, y0 + M2_VIA1_Y)
    canvas.box("met2", x - TRACK_HALF, min(y0, y1), x + TRACK_HALF, max(y0, y1))
    canvas.box("met2", x - M2_VIA2_X, y1 - M2_VIA2_Y, x + M2_VIA2_X, y1 + M2_VIA2_Y)
    _via1(canvas, x, y0)
    _via2(canvas, x, y1)


def _npc(canvas, xs, y):
    """npc over the pads of one band, joined where closer than npc.2."""
    spans = _merge_spans([[x - NPC_HALF, x + NPC_HALF] for x in xs], bridge=rule("npc.2"))
    for x0, x1 in spans:
        canvas.box("npc", x0, y - NPC_HALF, x1, y + NPC_HALF)


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def _island(canvas, plan, names, indices, first_column, bottom):
    """Diffusion, contacts and nothing else of one island; returns contact li ends."""
    contacts = plan.contacts
    devices = [plan.devices[name] for name in names]

    # a wider device keeps its full width for a source or drain length and
    # steps down clear of the narrower neighbour's poly
    for position, device in enumerate(devices):
        if position == 0:
            x0 = contacts[indices[0]] - END_EXT
        else:
            neighbour = devices[position - 1]
            x0 = plan.gates[first_column + position - 1] + neighbour.l / 2
            if device.w > neighbour.w:
                x0 += rule("poly.4") + GRID
        if position == len(devices) - 1:
            x1 = contacts[indices[-1]] + END_EXT
        else:
            neighbour = devices[position + 1]
            x1 = plan.gates[first_column + position + 1] - neighbour.l / 2
            if device.w > neighbour.w:
                x1 -= rule("poly.4") + GRID
        canvas.box("diff", x0, bottom, x1, bottom + device.w)

    ends = {}
    for position, index in enumerate(indices):
        neighbours = [device.w for device in devices[max(position - 1, 0):position + 1]]
        top = bottom + min(neighbours)
        _licons_up(canvas, contacts[index], bottom, top)
        ends[index] = (bottom, top)
    return ends


def _row_lvtn(canvas, plan):
    """lvtn over the spans of both rows, joined across the gap where it may be."""
    rows = {"n": (plan.n_bottom, plan.n_top), "p": (plan.p_bottom, plan.p_top)}
    enclosure = rule("lvtn.4b")
    for row, (bottom, top) in rows.items():
        for x0, x1 in plan.lvtn[row]:
            canvas.box("lvtn", x0, bottom - enclosure, x1, top + enclosure)
    if plan.lvtn_shared:
        for n_span in plan.lvtn["n"]:
            for p_span in plan.lvtn["p"]:
                x0, x1 = max(n_span[0], p_span[0]), min(n_span[1], p_span[1])
                if x1 > x0:
                    canvas.box("lvtn", x0, plan.n_top, x1, plan.p_bottom)


def _lvtn(canvas, plan):
    _row_lvtn(canvas, plan)
    enclosure = rule("lvtn.4b")
    mnr = plan.devices["MNR"]
    if _is_lvt(mnr):
        canvas.box("lvtn", plan.mnr_channel[0] - enclosure, plan.mnr_bottom - enclosure,
                   plan.mnr_channel[1] + enclosure, plan.mnr_top + enclosure)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw(plan, canvas):
    devices = plan.devices
    width, height = plan.width, plan.height
    contacts, gates, tracks, lines = plan.contacts, plan.gates, plan.tracks, plan.lines
    endcap = rule("poly.8")
    implant = rule("nsd.enc")

    # -----------------------------------------------------------------------
    # Wells and implants
    # -----------------------------------------------------------------------
    tap_p = plan.tap_p
    tap_n = plan.tap_n
    p_box_left = tap_p[0] - ISLAND_GAP / 2
    p_box_top = tap_p[3] + implant
    n_box_right = tap_n[2] + implant
    n_box_bottom = tap_n[1] - implant
    canvas.box("nwell", 0, plan.well_edge, width, height)
    canvas.box("nsdm", 0, 0, p_box_left, p_box_top)
    canvas.box("nsdm", 0, p_box_top, width, plan.well_edge)
    canvas.box("psdm", p_box_left, 0, width, p_box_top)
    canvas.box("psdm", 0, plan.well_edge, width, n_box_bottom)
    canvas.box("psdm", n_box_right, n_box_bottom, width, height)
    canvas.box("nsdm", 0, n_box_bottom, n_box_right, height)
    _lvtn(canvas, plan)

    # -----------------------------------------------------------------------
    # Rows and the read strip
    # -----------------------------------------------------------------------
    n_ends = _island(canvas, plan, N_ROW, (0, 1, 2, 3, 4), 0, plan.n_bottom)
    p_ends = _island(canvas, plan, P_ROW, (0, 1, 2, 3, 4), 0, plan.p_bottom)
    p_ends.update(_island(canvas, plan, ("MPR",), (5, 6), 4, plan.p_bottom))

    mnr = devices["MNR"]
    source, drain = plan.mnr_source, plan.mnr_drain
    canvas.box("diff", source - END_EXT, plan.mnr_bottom, drain + END_EXT, plan.mnr_top)
    _licons_up(canvas, source, plan.mnr_bottom, plan.mnr_top)
    _licons_up(canvas, drain, plan.mnr_bottom, plan.mnr_top)

    # -----------------------------------------------------------------------
    # Gates
    # -----------------------------------------------------------------------
    # inverters: nfet part up to the gap pad, pfet part above it
    for column in (0, 1):
        x = gates[column]
        n_device, p_device = devices[N_ROW[column]], devices[P_ROW[column]]
        low = plan.pad_low - PAD_HALF if column == 0 else plan.n_bottom - endcap
        canvas.box("poly", x - n_device.l / 2, low, x + n_device.l / 2, plan.pad_gap)
        canvas.box("poly", x - p_device.l / 2, plan.pad_gap,
                   x + p_device.l / 2, plan.p_bottom + p_device.w + endcap)
    _pad(canvas, gates[0], plan.pad_low, along="y")
    _pad(canvas, gates[1], plan.pad_gap, along="y")
    _npc(canvas, [gates[1]], plan.pad_gap)

    # transmission gates of the rows, contacted in the bands
    for column, name in ((2, "MNH"), (3, "MNW")):
        device = devices[name]
        x = gates[column]
        canvas.box("poly", x - device.l / 2, plan.pad_low,
                   x + device.l / 2, plan.n_bottom + device.w + endcap)
        _pad(canvas, x, plan.pad_low, along="x")
    _npc(canvas, [gates[0], gates[2], gates[3]], plan.pad_low)
    for column, name in ((2, "MPH"), (3, "MPW"), (4, "MPR")):
        device = devices[name]
        x = gates[column]
        canvas.box("poly", x - device.l / 2, plan.p_bottom - endcap,
                   x + device.l / 2, plan.pad_high)
        _pad(canvas, x, plan.pad_high, along="x")
    _npc(canvas, gates[2:5], plan.pad_high)

    # read nfet, contacted in the bottom band
    channel = plan.mnr_channel
    canvas.box("poly", channel[0], plan.mnr_bottom - endcap, channel[1], plan.mnr_top + endcap)
    x_r = tracks["R"]
    reach = rule("poly.1a")
    x0 = min(x_r - PAD_HALF, channel[1] - reach)
    x1 = max(x_r + PAD_HALF, channel[0] + reach)
    canvas.box("poly", x0, plan.pad_r - PAD_HALF, x1, plan.pad_r + PAD_HALF)
    _pad(canvas, x_r, plan.pad_r, along="y")
    canvas.box("li", x_r - HALF, plan.pad_r, x_r + HALF, plan.stack_r + HALF)
    canvas.box("npc", x_r - NPC_HALF, 0, x_r + NPC_HALF, plan.pad_r + NPC_HALF)

    # -----------------------------------------------------------------------
    # li: straps across the gap, storage nodes and supplies
    # -----------------------------------------------------------------------
    for index in (0, 2, 3, 4):
        canvas.box("li", contacts[index] - HALF, n_ends[index][1],
                   contacts[index] + HALF, p_ends[index][0])

    # QB to the gate of inverter 2
    canvas.box("li", contacts[0] - HALF, plan.pad_gap - HALF, gates[1] + HALF, plan.pad_gap + HALF)
    canvas.label("li", "QB", contacts[0], plan.pad_gap)
    canvas.label("li", "X", contacts[2], plan.pad_gap)

    # Q of MNR up to the gate of inverter 1
    canvas.box("li", source - HALF, plan.mnr_top, source + HALF, plan.pad_low)

    # VSS down across MNR to the rail, VDD up to the n-tap
    vss = contacts[1]
    canvas.box("li", vss - HALF, SEAM_MCON - HALF, vss + HALF, n_ends[1][0])
    if plan.vss_mcon:
        _mcon(canvas, vss, SEAM_MCON)
        canvas.box("met1", vss - MCON_X, 0, vss + MCON_X, RAIL_WIDE)
    canvas.box("li", vss - HALF, p_ends[1][1], vss + HALF, tap_n[3])

    # -----------------------------------------------------------------------
    # met1: storage node Q and the data contacts
    # -----------------------------------------------------------------------
    q_n, q_p, q_r = plan.q_n, plan.q_p, plan.q_r
    _mcon(canvas, gates[0], plan.pad_low)
    canvas.box("met1", gates[0] - MCON_Y, plan.pad_low - MCON_X, gates[0] + MCON_Y, q_n + MCON_Y)
    _mcon(canvas, contacts[3], q_n)
    canvas.box("met1", gates[0] - MCON_Y, q_n - MCON_Y, contacts[3] + MCON_X, q_n + MCON_Y)
    _mcon(canvas, contacts[3], q_p)
    _mcon(canvas, contacts[5], q_p)
    canvas.box("met1", contacts[3] - MCON_X, q_p - MCON_Y, contacts[5] + MCON_X, q_p + MCON_Y)
    canvas.label("met1", "Q", contacts[3], q_n)

    # DIN from the nfet row, DOUT from MPR and MNR
    for x, y, track in ((contacts[4], q_n, "DIN"), (contacts[6], q_p, "DOUT"),
                        (drain, q_r, "DOUT")):
        _mcon(canvas, x, y)
        _landing(canvas, x, tracks[track], y)
        _via1(canvas, tracks[track], y)
        canvas.box("met2", tracks[track] - M2_VIA1_X, y - M2_VIA1_Y,
                   tracks[track] + M2_VIA1_X, y + M2_VIA1_Y)
    canvas.box("met2", tracks["DIN"] - TRACK_HALF, 0, tracks["DIN"] + TRACK_HALF, height)
    step = SEAM_VIA + M2_VIA1_Y + M2_SPACE
    low = tracks["DOUT_LOW"]
    canvas.box("met2", low - TRACK_HALF, 0, low + TRACK_HALF, step + 2 * TRACK_HALF)
    link_top = max(step + 2 * TRACK_HALF, plan.q_r - M2_VIA1_Y)
    canvas.box("met2", low - TRACK_HALF, step, tracks["DOUT"] + TRACK_HALF, link_top)
    canvas.box("met2", tracks["DOUT"] - TRACK_HALF, step, tracks["DOUT"] + TRACK_HALF, height)
    for net in ("DIN", "DOUT"):
        canvas.label("met2", net, tracks[net], height / 2)

    # -----------------------------------------------------------------------
    # Taps, rails and supply met2
    # -----------------------------------------------------------------------
    _tap(canvas, tap_p)
    _tap(canvas, tap_n)
    canvas.box("li", tap_p[0], 0, width, tap_p[3])
    canvas.box("li", tap_n[0], tap_n[1], tap_n[2], height - SEAM_MCON + HALF)
    for x in plan.mcons_p:
        _mcon(canvas, x, SEAM_MCON)
    for x in plan.mcons_n:
        _mcon(canvas, x, height - SEAM_MCON)

    canvas.box("met1", 0, 0, width, RAIL)
    canvas.box("met1", 0, height - RAIL, width, height)
    canvas.box("met1", plan.mcons_p[0] - MCON_X, 0, width, RAIL_WIDE)
    canvas.box("met1", 0, height - RAIL_WIDE, plan.mcons_n[-1] + MCON_X, height)
    canvas.label("met1", "VSS", width / 2, RAIL / 2)
    canvas.label("met1", "VDD", width / 2, height - RAIL / 2)

    # VDD on the left edge, VSS on the right
    canvas.box("met2", 0, 0, STRIP, height)
    canvas.box("met2", 0, height - SEAM_VIA - M2_VIA1_Y, STRIP_WIDE, height)
    _via1(canvas, SEAM_VIA, height - SEAM_VIA)
    canvas.box("met2", width - STRIP, 0, width, height)
    canvas.box("met2", width - STRIP_WIDE, 0, width, SEAM_VIA + M2_VIA1_Y)
    _via1(canvas, width - SEAM_VIA, SEAM_VIA)

    # -----------------------------------------------------------------------
    # Word lines
    # -----------------------------------------------------------------------
    for name, y in lines.items():
        canvas.box("met3", 0, y - MET3_HALF, width, y + MET3_HALF)
        canvas.label("met3", name, width / 2, y)

    # R, WB from MNH and RB go straight up from their pads
    _mcon(canvas, x_r, plan.stack_r)
    _landing(canvas, x_r, x_r, plan.stack_r)
    _up_to_met3(canvas, x_r, lines["R"])

    _mcon(canvas, gates[2], plan.pad_low)
    _landing(canvas, gates[2], gates[2], plan.pad_low)
    _up_to_met3(canvas, gates[2], lines["WB"])

    _mcon(canvas, gates[4], plan.pad_high)
    _landing(canvas, gates[4], tracks["RB"], plan.pad_high)
    _up_to_met3(canvas, tracks["RB"], lines["RB"])

    # W from MNW and MPH, WB from MPW, on met2 segments
    _mcon(canvas, gates[3], plan.pad_low)
    _landing(canvas, gates[3], tracks["T4N"], plan.pad_low)
    _track(canvas, tracks["T4N"], plan.pad_low, lines["W"])

    _mcon(canvas, gates[2], plan.pad_high)
    _landing(canvas, gates[2], tracks["T3"], plan.pad_high)
    _track(canvas, tracks["T3"], plan.pad_high, lines["W"])

    _mcon(canvas, gates[3], plan.pad_high)
    _landing(canvas, gates[3], tracks["T4P"], plan.pad_high)
    _track(canvas, tracks["T4P"], plan.pad_high, lines["WB"])

    canvas.box("boundary", 0, 0, width, height)


def _tap(canvas, box):
    """Tap with a grid of licons."""
    x0, y0, x1, y1 = box
    canvas.box("tap", x0, y0, x1, y1)
    xs = _positions(x0 + TAP_ENCLOSURE + HALF, x1 - TAP_ENCLOSURE - HALF, 2 * LICON)
    if not xs:
        xs = [snap((x0 + x1) / 2)]
    height = y1 - y0
    if height < LICON + 2 * TAP_ENCLOSURE:
        ys = [snap((y0 + y1) / 2 - HALF) + HALF]
    else:
        ys = _positions(y0 + TAP_ENCLOSURE + HALF, y1 - TAP_ENCLOSURE - HALF, 2 * LICON)
    for x in xs:
        for y in ys:
            canvas.box("licon", x - HALF, y - HALF, x + HALF, y + HALF)


def build(devices, layout=None):
    """Plan and draw the cell; returns (layout, plan)."""
    plan = Plan(devices=devices).solve()
    canvas = Canvas("sram10t", layout)
    draw(plan, canvas)
    return canvas.layout, plan
