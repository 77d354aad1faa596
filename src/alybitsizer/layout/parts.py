# ---------------------------------------------------------------------------
# parts.py  Contacts, gates and taps of the first floorplan
# ---------------------------------------------------------------------------
# The 6T peer is drawn from these pieces.

from .canvas import snap
from .rules import rule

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
