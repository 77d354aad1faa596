# ---------------------------------------------------------------------------
# model.py  Hand model of the 10T bitcell
# ---------------------------------------------------------------------------

import math

import numpy as np

from alybitsizer import fit, snm
from alybitsizer.characterise import OFF_VDS_V
from alybitsizer.layout.sram10t import Plan
from alybitsizer.sizes import DEVICE_NAMES

# ---------------------------------------------------------------------------
# Capacitances
# ---------------------------------------------------------------------------

# Approximate figures for the kit's 1.8 V devices (tox about 4.1 nm). The
# diffusion of every device is taken as W by 0.29 um, as in the netlists.
COX_FF_PER_UM2       = 8.4
OVERLAP_FF_PER_UM    = 0.25
JUNCTION_FF_PER_UM2  = 1.0
SIDEWALL_FF_PER_UM   = 0.1
DIFFUSION_UM         = 0.29
WIRE_FF              = 1.0     # on each of Q, QB and X

# Over a full swing the channel charge is taken at its saturation value
# (two thirds of Cox W L) and the junctions at their mean under reverse bias.
GATE_FACTOR          = 2.0 / 3.0
JUNCTION_FACTOR      = 0.7

# ---------------------------------------------------------------------------
# Solver and timing
# ---------------------------------------------------------------------------

BISECTION_STEPS  = 30          # 1.2 V / 2^30, about 1 nV
CURVE_POINTS     = 121
READ_POINTS      = 241
PATH_POINTS      = 121
RAMP_POINTS      = 101
EDGE_TOLERANCE   = 0.02        # of vdd, for the ends of the read path

# A divider that sits on a rail leaves only leakage against solver noise in
# its current balance, so a residual under 1 pA at the last point is a root.
CURRENT_FLOOR_A  = 1e-12

# Read ends closer than this leave a flat backward curve, a read SNM of zero
SAME_Q_V         = 1e-6

READ_NS          = 10.0
READ_STEPS       = 5000        # 2 ps steps

WRITE_PULSE_NS   = 1.0
WRITE_SWING      = 0.9
ACCESS_LOAD_FF   = 250.0


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Devices of one corner
# ---------------------------------------------------------------------------

def _fit_of(fits, name, flavour, corner):
    table = fits.get("fits") if isinstance(fits, dict) else None
    if not isinstance(table, dict):
        raise ModelError("fits: not a loaded fits file, it has no table of fits")
    if flavour not in table:
        raise ModelError(f"{name}: the fits hold no flavour {flavour}")
    if corner.name not in table[flavour]:
        raise ModelError(f"{name}: the fits of {flavour} hold no corner {corner.name}")
    entry = fit.lookup(fits, flavour, corner.name)

    # Corner names are only labels, so the fit's own process and temperature must match
    made = entry.get("corner", {})
    if made.get("process") != corner.process or not math.isclose(
            float(made.get("temp", math.nan)), float(corner.temp)):
        raise ModelError(
            f"{name}: the fit of {flavour} at {corner.name} is for process "
            f"{made.get('process')} at {made.get('temp')} C, not {corner.process} "
            f"at {corner.temp} C")
    return entry


class Devices:
    """The devices of one cell with their fits at one corner."""

    NAMES = ()
    CELL = "the cell"

    def __init__(self, devices, fits, corner):
        missing = [name for name in self.NAMES if name not in devices]
        if missing:
            raise ModelError(f"devices missing from {self.CELL}: {', '.join(missing)}")
        unknown = sorted(set(devices) - set(self.NAMES))
        if unknown:
            raise ModelError(f"devices not in {self.CELL}: {', '.join(unknown)}")
        if not (math.isfinite(corner.vdd) and corner.vdd > 0):
            raise ModelError(f"corner {corner.name}: vdd {corner.vdd} V is not a positive supply")

        self.corner = corner
        self.vdd = float(corner.vdd)
        self.devices = {name: devices[name] for name in self.NAMES}
        for name, device in self.devices.items():
            if not all(math.isfinite(size) and size > 0 for size in (device.w, device.l)):
                raise ModelError(f"{name}: W {device.w} um and L {device.l} um must be positive")
        self.fits = {name: _fit_of(fits, name, device.flavour, corner)
                     for name, device in self.devices.items()}

    def current(self, name, drain, gate, source, body):
        """Current into the drain terminal in A, from node voltages."""
        device = self.devices[name]
        return fit.predict_current(self.fits[name], device.w, device.l,
                                   gate - source, drain - source, body - source)

    def off(self, name):
        device = self.devices[name]
        return float(fit.predict_off(self.fits[name], device.w, device.l))


class Cell(Devices):
    """The ten devices of the 10T cell with their fits at one corner."""

    NAMES = DEVICE_NAMES
    CELL = "sram10t"

    # -----------------------------------------------------------------------
    # Branch currents, each positive in the direction named
    # -----------------------------------------------------------------------
    def inverter(self, down, up, vin, vout):
        """Current out of an inverter into its output node."""
        return -(self.current(up, vout, vin, self.vdd, self.vdd)
                 + self.current(down, vout, vin, 0.0, 0.0))

    def hold_gate(self, x, q):
        """TH on, X to Q."""
        return -(self.current("MNH", q, self.vdd, x, 0.0)
                 + self.current("MPH", q, 0.0, x, self.vdd))

    def read_gate(self, q, dout):
        """TR on, Q to Data_Out."""
        return (self.current("MNR", q, self.vdd, dout, 0.0)
                + self.current("MPR", q, 0.0, dout, self.vdd))

    def write_gate(self, q, din):
        """TW on, Data_In to Q."""
        return -(self.current("MNW", q, self.vdd, din, 0.0)
                 + self.current("MPW", q, 0.0, din, self.vdd))


# ---------------------------------------------------------------------------
# Node capacitances
# ---------------------------------------------------------------------------

def gate_ff(device):
    return (GATE_FACTOR * COX_FF_PER_UM2 * device.w * device.l
            + 2 * OVERLAP_FF_PER_UM * device.w)


def diffusion_ff(device):
    return (JUNCTION_FACTOR * (JUNCTION_FF_PER_UM2 * device.w * DIFFUSION_UM
                               + SIDEWALL_FF_PER_UM * 2 * (device.w + DIFFUSION_UM))
            + OVERLAP_FF_PER_UM * device.w)


def node_capacitances(devices):
    """Capacitance of Q, QB and X in fF."""
    return {
        "Q": (gate_ff(devices["MN1"]) + gate_ff(devices["MP1"]) + WIRE_FF
              + sum(diffusion_ff(devices[name])
                    for name in ("MNH", "MPH", "MNW", "MPW", "MNR", "MPR"))),
        "QB": (diffusion_ff(devices["MN1"]) + diffusion_ff(devices["MP1"])
               + gate_ff(devices["MN2"]) + gate_ff(devices["MP2"]) + WIRE_FF),
        "X": (sum(diffusion_ff(devices[name]) for name in ("MN2", "MP2", "MNH", "MPH"))
              + WIRE_FF),
    }


# ---------------------------------------------------------------------------
# Solver
# ---------------------------------------------------------------------------

def _bisect(residual, low, high, what, clamp=False):
    """Root of a residual that falls as its argument rises, elementwise.

    With clamp, an element without a root settles on the nearer end.
    """
    low, high = np.broadcast_arrays(np.asarray(low, float), np.asarray(high, float))
    low, high = low.copy(), high.copy()
    if not clamp:
        lost = (residual(low) < 0) | (residual(high) > 0)
        if np.any(lost):
            raise ModelError(f"{what}: no sign change at {int(np.sum(lost))} of "
                             f"{lost.size} points")
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        above = residual(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def _zero(x, y, what):
    """First fall of y through zero, by linear interpolation."""
    falls = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))
    if falls.size:
        k = falls[0] + 1
        return float(x[k - 1] + (x[k] - x[k - 1]) * y[k - 1] / (y[k - 1] - y[k]))
    if y[0] <= 0:
        return float(x[0])
    if y[-1] <= CURRENT_FLOOR_A:
        return float(x[-1])
    raise ModelError(f"{what}: no sign change from {x[0]:.4g} V to {x[-1]:.4g} V")


def _where(cell, text):
    return f"{text} at {cell.corner.name}"


# ---------------------------------------------------------------------------
# Hold
# ---------------------------------------------------------------------------

def inverter_one(cell, vin):
    """Output of inverter 1 over vin, and its trip point."""
    count = vin.size

    # The last element is the trip point, where the input follows the output
    def residual(vout):
        return cell.inverter("MN1", "MP1", np.concatenate([vin, vout[count:]]), vout)

    vout = _bisect(residual, np.zeros(count + 1), np.full(count + 1, cell.vdd),
                   _where(cell, "inverter 1"))
    return vout[:count], float(vout[count])


def inverter_two(cell, vin):
    return _bisect(lambda vout: cell.inverter("MN2", "MP2", vin, vout),
                   np.zeros_like(vin), np.full_like(vin, cell.vdd),
                   _where(cell, "inverter 2"))


def _snm(forward, backward, what):
    try:
        return snm.snm(forward, backward)
    except snm.SnmError as error:
        raise ModelError(f"{what}: {error}") from None


# ---------------------------------------------------------------------------
# Read
# ---------------------------------------------------------------------------

class ReadSolution:
    """Q, X and the TH current over a grid of Q with R asserted.

    Row 0 has Data_Out at 0 V and row 1 at vdd. ends[dout, stored] holds Q
    and X where QB sits at the rail of the stored value.
    """

    def __init__(self, cell):
        vdd = cell.vdd
        self.cell = cell
        self.q = np.linspace(0.0, vdd, READ_POINTS)
        self.x, self.through = self.hold_path(np.broadcast_to(self.q, (2, READ_POINTS)))

        # Q where inverter 2 supplies the TH current with QB at either rail
        rails = np.array([vdd, 0.0]).reshape(2, 1, 1)
        balance = cell.inverter("MN2", "MP2", rails, self.x) - self.through
        self.ends = {}
        for dout in (0, 1):
            for stored in (0, 1):
                what = _where(cell, f"read divider, Data_Out at {dout * vdd:g} V, "
                                    f"QB at {(1 - stored) * vdd:g} V")
                found = _zero(self.q, balance[stored, dout], what)
                self.ends[dout, stored] = (found, float(np.interp(found, self.q, self.x[dout])))

    def hold_path(self, q):
        """X that lets TH carry what TR takes, and that current, for rows of Q.

        X is clamped to the rails where Q is out of reach.
        """
        cell = self.cell
        line = cell.read_gate(q, np.array([[0.0], [cell.vdd]]))
        x = _bisect(lambda x: line - cell.hold_gate(x, q), 0.0, cell.vdd,
                    _where(cell, "read X"), clamp=True)
        return x, cell.hold_gate(x, q)

    def divider(self, stored):
        """Q and X of a read with Data_Out held at the opposite rail."""
        return self.ends[1 - stored, stored]

    def backward(self):
        """Q over QB with TR on, as (QB, Q) with QB rising, for each Data_Out."""
        cell, vdd = self.cell, self.cell.vdd
        low = np.array([self.ends[dout, 0][0] for dout in (0, 1)])
        high = np.array([self.ends[dout, 1][0] for dout in (0, 1)])

        # Solve again between the ends, which can lie a few grid steps apart
        fraction = np.linspace(0.0, 1.0, READ_POINTS)[1:-1]
        q = low[:, None] + (high - low)[:, None] * fraction
        x, through = self.hold_path(q)
        qb = _bisect(lambda qb: cell.inverter("MN2", "MP2", qb, x) - through,
                     np.zeros_like(q), np.full_like(q, vdd),
                     _where(cell, "read QB"), clamp=True)

        curves = []
        for dout in (0, 1):
            if high[dout] - low[dout] <= SAME_Q_V:
                curves.append((np.linspace(0.0, vdd, CURVE_POINTS),
                               np.full(CURVE_POINTS, low[dout])))
                continue

            # Points next to an end can settle on the rail within the bisection step
            keep = (qb[dout] > 1e-6 * vdd) & (qb[dout] < vdd * (1 - 1e-6))
            curves.append((np.concatenate([[0.0], qb[dout][keep][::-1], [vdd]]),
                           np.concatenate([[high[dout]], q[dout][keep][::-1], [low[dout]]])))
        return curves


# ---------------------------------------------------------------------------
# Read disturb
# ---------------------------------------------------------------------------

def _bilinear(grid, step, limit, a, b):
    fa = min(max(a / step, 0.0), limit - 1e-9)
    fb = min(max(b / step, 0.0), limit - 1e-9)
    i, j = int(fa), int(fb)
    ta, tb = fa - i, fb - j
    low, high = grid[i], grid[i + 1]
    return ((low[j] * (1 - tb) + low[j + 1] * tb) * (1 - ta)
            + (high[j] * (1 - tb) + high[j + 1] * tb) * ta)


def read_excursions(cell, load_ff):
    """Extreme Q in V of one read of each stored value into load_ff.

    Q and Data_Out are integrated together from the stored value and the
    opposite rail, with QB at its rail and X solved at each Q. The read
    lasts READ_NS; the extreme is where Q turns back.
    """
    vdd = cell.vdd
    q = np.linspace(0.0, vdd, READ_POINTS)
    step = vdd / (READ_POINTS - 1)
    line = cell.read_gate(q[:, None], q[None, :]).tolist()
    q_farad = node_capacitances(cell.devices)["Q"] * 1e-15
    line_farad = load_ff * 1e-15
    dt = READ_NS * 1e-9 / READ_STEPS

    found = {}
    for stored in (0, 1):
        qb = 0.0 if stored else vdd
        x = _bisect(lambda x: cell.inverter("MN2", "MP2", qb, x) - cell.hold_gate(x, q),
                    np.zeros_like(q), np.full_like(q, vdd),
                    _where(cell, f"read X of a stored {stored}"), clamp=True)
        supply = cell.hold_gate(x, q).tolist()

        def rates(level, dout):
            fq = min(max(level / step, 0.0), READ_POINTS - 1 - 1e-9)
            k = int(fq)
            into = supply[k] + (supply[k + 1] - supply[k]) * (fq - k)
            out = _bilinear(line, step, READ_POINTS - 1, level, dout)
            return (into - out) / q_farad, out / line_farad

        level, dout = (vdd, 0.0) if stored else (0.0, vdd)
        extreme = level
        for _ in range(READ_STEPS):
            slope_q, slope_d = rates(level, dout)
            guess_q, guess_d = level + dt * slope_q, dout + dt * slope_d
            next_q, next_d = rates(guess_q, guess_d)
            level += 0.5 * dt * (slope_q + next_q)
            dout += 0.5 * dt * (slope_d + next_d)
            if (stored and level >= extreme) or (not stored and level <= extreme):
                break
            extreme = level
        found[stored] = float(extreme)
    return found


# ---------------------------------------------------------------------------
# Read path into Data_Out
# ---------------------------------------------------------------------------

def path_integrals(cell, solution):
    """Integral of dV / |I| of Data_Out to vdd/2 in V/A, per stored value.

    QB is held at the rail of the stored value.
    """
    vdd = cell.vdd

    # Stored 1 charges Data_Out from 0 V, stored 0 discharges it from vdd
    x_one = solution.divider(1)[1]
    x_zero = solution.divider(0)[1]
    x = np.vstack([np.linspace(x_one, vdd, PATH_POINTS), np.linspace(0.0, x_zero, PATH_POINTS)])
    qb = np.array([[0.0], [vdd]])

    current = cell.inverter("MN2", "MP2", qb, x)
    q = _bisect(lambda q: cell.hold_gate(x, q) - current, 0.0, vdd,
                _where(cell, "read path Q"), clamp=True)
    dout = _bisect(lambda dout: cell.read_gate(q, dout) - current, 0.0, vdd,
                   _where(cell, "read path Data_Out"), clamp=True)

    integrals = {}
    slack = EDGE_TOLERANCE * vdd
    for row, stored, low, high in ((0, 1, 0.0, 0.5 * vdd), (1, 0, 0.5 * vdd, vdd)):
        what = _where(cell, f"read path of a stored {stored}")
        reach = dout[row]
        if np.any(np.diff(reach) < -slack):
            raise ModelError(f"{what}: Data_Out does not rise with X")
        if reach[0] > low + slack or reach[-1] < high - slack:
            raise ModelError(f"{what}: Data_Out spans {reach[0]:.3g} V to "
                             f"{reach[-1]:.3g} V, short of {low:g} V to {high:g} V")
        level = np.linspace(low, high, RAMP_POINTS)
        drive = np.interp(level, reach, current[row]) * (1 if stored else -1)
        if np.any(drive <= 0):
            raise ModelError(f"{what}: no current toward vdd/2 on Data_Out")
        integrals[stored] = float(np.trapezoid(1.0 / drive, level))
    return integrals


def access(devices, fits, corner, cload_ff):
    """t50 in ns of Data_Out into cload_ff with R asserted, worse stored value."""
    if not (math.isfinite(cload_ff) and cload_ff > 0):
        raise ModelError(f"load {cload_ff} fF is not a positive capacitance")
    cell = Cell(devices, fits, corner)
    return max(path_integrals(cell, ReadSolution(cell)).values()) * cload_ff * 1e-6


# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

def write_edges(cell):
    """Times in ns of each edge, from W at 50%.

    The gates are taken at their rails from W at 50%, so the rest of the
    100 ps edge is left out.
    """
    vdd = cell.vdd
    capacitance = node_capacitances(cell.devices)
    q_farad = capacitance["Q"] * 1e-15
    low = (1 - WRITE_SWING) * vdd

    # Q ramps from the old rail to vdd/2, then on to 90% of the swing
    ramps = {0: (vdd, 0.5 * vdd, low), 1: (0.0, 0.5 * vdd, vdd - low)}
    level = np.array([[np.linspace(a, b, RAMP_POINTS), np.linspace(b, c, RAMP_POINTS)]
                      for a, b, c in ramps.values()])
    din = np.array([0.0, vdd]).reshape(2, 1, 1)
    current = cell.write_gate(level, din)

    edges = {}
    for index, value in enumerate(ramps):
        drive = current[index] * (1 if value else -1)
        if np.any(drive <= 0):
            raise ModelError(_where(cell, f"write of a {value}: TW does not drive Q"))
        parts = [q_farad * abs(np.trapezoid(1.0 / drive[part], level[index, part])) * 1e9
                 for part in (0, 1)]

        # Hand-over: inverter 1 swings QB, then inverter 2 swings X, each to vdd/2
        rising = np.array([0.0, 0.5 * vdd])
        falling = vdd - rising
        if value == 0:
            qb_drive = -np.mean(cell.current("MP1", rising, 0.0, vdd, vdd))
            x_drive = np.mean(cell.current("MN2", falling, vdd, 0.0, 0.0))
        else:
            qb_drive = np.mean(cell.current("MN1", falling, vdd, 0.0, 0.0))
            x_drive = -np.mean(cell.current("MP2", rising, 0.0, vdd, vdd))
        if qb_drive <= 0 or x_drive <= 0:
            raise ModelError(_where(cell, f"write of a {value}: inverters do not switch"))
        qb_ns = capacitance["QB"] * 1e-15 * 0.5 * vdd / qb_drive * 1e9
        x_ns = capacitance["X"] * 1e-15 * 0.5 * vdd / x_drive * 1e9

        edges[value] = {"t50_ns": float(parts[0]), "t90_ns": float(parts[0] + parts[1]),
                        "qb_ns": float(qb_ns), "x_ns": float(x_ns),
                        "handover_ns": float(parts[0] + qb_ns + x_ns)}
    return edges


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def leakage_states(cell):
    """Hold leakage in A for each (stored, Data_In, Data_Out) as bits.

    The off fits hold |VDS| = 1.2 V, which bounds the leakage at a lower
    supply from above but not at a higher one.
    """
    if cell.vdd > OFF_VDS_V + 1e-9:
        raise ModelError(f"corner {cell.corner.name}: vdd {cell.vdd} V is above the "
                         f"{OFF_VDS_V} V of the off-current fits")
    off = {name: cell.off(name) for name in DEVICE_NAMES}
    states = {}
    for stored in (0, 1):
        for din in (0, 1):
            for dout in (0, 1):
                names = ["MP1", "MN2"] if stored else ["MN1", "MP2"]
                if din != stored:
                    names += ["MNW", "MPW"]
                if dout != stored:
                    names += ["MNR", "MPR"]
                states[stored, din, dout] = sum(off[name] for name in names)
    return states


# ---------------------------------------------------------------------------
# All figures
# ---------------------------------------------------------------------------

def figures(devices, fits, corner, load_ff=50.0):
    if not (math.isfinite(load_ff) and load_ff > 0):
        raise ModelError(f"load {load_ff} fF is not a positive capacitance")
    cell = Cell(devices, fits, corner)
    vdd = cell.vdd

    # Hold butterfly
    sweep = np.linspace(0.0, vdd, CURVE_POINTS)
    qb, trip = inverter_one(cell, sweep)
    x = inverter_two(cell, sweep)
    forward = (sweep, qb)
    hold = _snm(forward, (sweep, x), _where(cell, "hold butterfly"))

    # Read butterflies and dividers
    solution = ReadSolution(cell)
    read = min(_snm(forward, backward, _where(cell, f"read butterfly, Data_Out at {level}")).snm_v
               for backward, level in zip(solution.backward(), ("0 V", "vdd")))
    q_one = solution.divider(1)[0]
    q_zero = solution.divider(0)[0]
    excursion = read_excursions(cell, load_ff)

    # Write and hand-over
    edges = write_edges(cell)
    handover = max(edge["handover_ns"] for edge in edges.values())

    # Read path, the same integral for both loads
    path = max(path_integrals(cell, solution).values())

    return {
        "hold_snm_mv":        hold.snm_v * 1e3,
        "trip_v":             trip,
        "read_snm_mv":        read * 1e3,
        "read_q1_v":          q_one,
        "read_q0_v":          q_zero,
        "read_margin_mv":     min(q_one - trip, trip - q_zero) * 1e3,
        "disturb_q1_v":       excursion[1],
        "disturb_q0_v":       excursion[0],
        "disturb_margin_mv":  min(excursion[1] - trip, trip - excursion[0]) * 1e3,
        "write0_t90_ns":      edges[0]["t90_ns"],
        "write1_t90_ns":      edges[1]["t90_ns"],
        "write_t90_ns":       max(edges[0]["t90_ns"], edges[1]["t90_ns"]),
        "handover_ns":        handover,
        "handover_margin_ns": WRITE_PULSE_NS - handover,
        "ileak_na":           max(leakage_states(cell).values()) * 1e9,
        "access_t50_ns":      path * ACCESS_LOAD_FF * 1e-6,
        "disturb_t50_ns":     path * load_ff * 1e-6,
        "area_um2":           Plan(dict(devices)).solve().area,
    }
