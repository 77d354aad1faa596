# ---------------------------------------------------------------------------
# fit.py  Alpha-power and leakage fits of the sweeps
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from alybitsizer.atomic import write_files
from alybitsizer.characterise import OFF_VDS_V, polarity

GENERATOR = "alybitsizer.fit"

BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K
PHI_V = 0.8                             # surface potential of the body term

# ---------------------------------------------------------------------------
# Fit window and accuracy
# ---------------------------------------------------------------------------

# Points under these fractions of the device's own on-current are left out
# of the on-state fit and of its error figures, because the alpha-power law
# does not follow deep subthreshold current. The off current has its own fit.
FIT_FLOOR = 0.01
REPORT_FLOOR = 0.02
MIN_VDS_V = 0.01

SATURATION_MEDIAN_PCT = 5.0
SATURATION_WORST_PCT  = 20.0
LINEAR_MEDIAN_PCT     = 5.0
LINEAR_WORST_PCT      = 20.0
OFF_WORST_FACTOR      = 2.0

# Fixed starting points and bounds of the on-state fit
ON_PARAMETERS = (
    # name        start            lower   upper
    ("log_b",     math.log(1e-4),  -30.0,   0.0),
    ("alpha",     1.3,               0.8,   3.0),
    ("dw",        0.0,              -0.2,   0.35),
    ("dl",        0.0,              -0.2,   0.3),
    ("vth0",      0.5,              -0.5,   1.5),
    ("vth_a",     0.0,              -1.0,   1.0),
    ("vth_b",     0.0,              -1.0,   1.0),
    ("vth_w",     0.0,              -1.0,   1.0),
    ("vth_w2",    0.0,              -1.0,   1.0),
    ("gamma",     0.2,              -2.0,   2.0),
    ("gamma_l",   0.0,              -2.0,   2.0),
    ("n",         1.5,               1.0,   6.0),
    ("log_k",     math.log(0.8),    -5.0,   3.0),
    ("vdsat_vt",  2.0,               0.0,  10.0),
    ("lam",       0.05,             -0.5,   1.0),
    ("eta",       0.02,             -0.5,   0.5),
    ("eta_l",     0.0,              -0.5,   0.5),
)
ON_NAMES, ON_START, ON_LOWER, ON_UPPER = zip(*ON_PARAMETERS)

# log(IOFF / W) is a quadratic in 1/L times a quadratic in 1/W. The kit bins
# its models by width, and the leakage at W = 0.84 um can lie outside that at
# 0.42 um and 2.0 um, which a plain scaling with W cannot follow.
OFF_POWERS = tuple((i, j) for i in range(3) for j in range(3))
OFF_NAMES = tuple(f"c{i}{j}" for i, j in OFF_POWERS)
OFF_START = (-25.0,) + (0.0,) * (len(OFF_POWERS) - 1)


class FitError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def threshold(p, w, l, vds, vsb):
    body = (p["gamma"] + p["gamma_l"] / l) * (np.sqrt(PHI_V + vsb) - math.sqrt(PHI_V))
    dibl = (p["eta"] + p["eta_l"] / l) * vds
    width = p["vth_w"] / w + p["vth_w2"] / w**2
    return p["vth0"] + p["vth_a"] / l + p["vth_b"] / l**2 + width + body - dibl


def _on_current(p, vt, w, l, vgs, vds, vsb):
    """ID magnitude for magnitudes of VGS, VDS and reverse VSB, VDS >= 0."""
    nvt = p["n"] * vt
    vov = nvt * np.logaddexp(0.0, (vgs - threshold(p, w, l, vds, vsb)) / nvt)
    saturation = (math.exp(p["log_b"]) * (w - p["dw"]) / (l - p["dl"])
                  * vov**p["alpha"] * (1.0 + p["lam"] * vds))
    vdsat = math.exp(p["log_k"]) * vov**(p["alpha"] / 2) + p["vdsat_vt"] * vt
    ratio = np.clip(vds / vdsat, 0.0, 1.0)
    return saturation * ratio * (2.0 - ratio)


def _vdsat(p, vt, w, l, vgs, vds, vsb):
    nvt = p["n"] * vt
    vov = nvt * np.logaddexp(0.0, (vgs - threshold(p, w, l, vds, vsb)) / nvt)
    return math.exp(p["log_k"]) * vov**(p["alpha"] / 2) + p["vdsat_vt"] * vt


def _off_current(p, w, l):
    exponent = sum(p[f"c{i}{j}"] * l**-i * w**-j for i, j in OFF_POWERS)
    return w * np.exp(exponent)


def predict_current(fit, w, l, vgs, vds, vbs=0.0):
    """Drain current in A with ngspice's signs (a pfet's is negative).

    w and l in um, voltages as the device sees them (a pfet's VGS and VDS
    are negative, its VBS is positive under reverse bias).
    """
    sign = polarity(fit["flavour"])
    p = fit["on"]
    vt = thermal_voltage(fit["corner"]["temp"])
    vgs = sign * np.asarray(vgs, float)
    vds = sign * np.asarray(vds, float)
    vsb = -sign * np.asarray(vbs, float)

    # Drain and source swap when VDS reverses
    reverse = vds < 0
    gate = np.where(reverse, vgs - vds, vgs)
    body = np.maximum(np.where(reverse, vsb + vds, vsb), -0.5 * PHI_V)
    current = _on_current(p, vt, w, l, gate, np.abs(vds), body)
    return sign * np.where(reverse, -current, current)


def predict_off(fit, w, l):
    """Off current magnitude in A at VGS = 0 and |VDS| = 1.2 V, body at its rail."""
    return _off_current(fit["off"], np.asarray(w, float), np.asarray(l, float))


# ---------------------------------------------------------------------------
# Fitting
# ---------------------------------------------------------------------------

def _on_reference(run):
    """Each point's device current at VGS = VDS = 1.2 V and VSB = 0."""
    top = (np.isclose(run.vgs, 1.2) & np.isclose(run.vds, 1.2) & np.isclose(run.vsb, 0.0))
    reference = {}
    for w, l, current in zip(run.w[top], run.l[top], run.id[top]):
        reference[w, l] = current
    if len(reference) != len(run.devices):
        raise FitError(f"{run.folder}: no sweep at VGS = VDS = 1.2 V with the body at its rail")
    return np.array([reference[w, l] for w, l in zip(run.w, run.l)])


def _points(run, floor):
    reference = _on_reference(run)
    return (run.vds >= MIN_VDS_V) & (run.id >= floor * reference) & (run.id > 0)


def _parameters(names, values):
    return {name: float(value) for name, value in zip(names, values)}


def fit_on(run):
    vt = thermal_voltage(run.corner["temp"])
    keep = _points(run, FIT_FLOOR)
    w, l, vgs, vds, vsb = (array[keep] for array in (run.w, run.l, run.vgs, run.vds, run.vsb))
    target = np.log(run.id[keep])

    def residual(values):
        p = _parameters(ON_NAMES, values)
        return np.log(_on_current(p, vt, w, l, vgs, vds, vsb)) - target

    result = least_squares(residual, ON_START, bounds=(ON_LOWER, ON_UPPER),
                           x_scale="jac", max_nfev=4000)
    return _parameters(ON_NAMES, result.x), result


def fit_off(run):
    w = np.array([w for w, _ in run.devices])
    l = np.array([l for _, l in run.devices])
    if np.any(run.off <= 0):
        raise FitError(f"{run.folder}: off current not positive")
    target = np.log(run.off)

    def residual(values):
        return np.log(_off_current(_parameters(OFF_NAMES, values), w, l)) - target

    result = least_squares(residual, OFF_START, x_scale="jac", max_nfev=2000)
    return _parameters(OFF_NAMES, result.x), result


# ---------------------------------------------------------------------------
# Error figures
# ---------------------------------------------------------------------------

def errors(fit, run):
    sign = polarity(run.flavour)
    keep = _points(run, REPORT_FLOOR)
    w, l, vgs, vds, vsb, data = (array[keep] for array in
                                 (run.w, run.l, run.vgs, run.vds, run.vsb, run.id))
    model = sign * predict_current(fit, w, l, sign * vgs, sign * vds, -sign * vsb)
    percent = 100.0 * np.abs(model / data - 1.0)
    vt = thermal_voltage(run.corner["temp"])
    saturated = vds >= _vdsat(fit["on"], vt, w, l, vgs, vds, vsb)

    w_off = np.array([w for w, _ in run.devices])
    l_off = np.array([l for _, l in run.devices])
    ratio = predict_off(fit, w_off, l_off) / run.off
    factor = np.maximum(ratio, 1.0 / ratio)

    def summary(values):
        if values.size == 0:
            return {"points": 0, "median_pct": None, "worst_pct": None}
        return {"points": int(values.size), "median_pct": float(np.median(values)),
                "worst_pct": float(np.max(values))}

    return {"saturation": summary(percent[saturated]),
            "linear": summary(percent[~saturated]),
            "off": {"points": int(factor.size), "median_factor": float(np.median(factor)),
                    "worst_factor": float(np.max(factor))}}


def misses(figures):
    found = []
    for region, median_limit, worst_limit in (
            ("saturation", SATURATION_MEDIAN_PCT, SATURATION_WORST_PCT),
            ("linear", LINEAR_MEDIAN_PCT, LINEAR_WORST_PCT)):
        entry = figures[region]
        if entry["points"] == 0:
            found.append(f"{region} has no points")
            continue
        if entry["median_pct"] > median_limit:
            found.append(f"{region} median {entry['median_pct']:.1f}% over {median_limit:g}%")
        if entry["worst_pct"] > worst_limit:
            found.append(f"{region} worst {entry['worst_pct']:.1f}% over {worst_limit:g}%")
    if figures["off"]["worst_factor"] > OFF_WORST_FACTOR:
        found.append(f"off worst x{figures['off']['worst_factor']:.2f} "
                     f"over x{OFF_WORST_FACTOR:g}")
    return found


def fit_run(run):
    on, on_result = fit_on(run)
    off, off_result = fit_off(run)
    fit = {"flavour": run.flavour, "corner": dict(run.corner), "on": on, "off": off}
    fit["errors"] = errors(fit, run)
    fit["misses"] = misses(fit["errors"])

    # A fit stopped by its evaluation limit is kept and marked as a miss.
    for name, result in (("on-state", on_result), ("off", off_result)):
        if result.status <= 0:
            fit["misses"].append(f"{name} fit did not converge")
    return fit


# ---------------------------------------------------------------------------
# Fits file and datasheet
# ---------------------------------------------------------------------------

ON_FORM = ("ID = exp(log_b) (W - dw)/(L - dl) Vov^alpha (1 + lam VDS) f(VDS/VDSAT), "
           "f(x) = x (2 - x) below 1 and 1 above, "
           "VDSAT = exp(log_k) Vov^(alpha/2) + vdsat_vt vT, "
           "Vov = n vT ln(1 + exp((VGS - VTH)/(n vT))), "
           "VTH = vth0 + vth_a/L + vth_b/L^2 + vth_w/W + vth_w2/W^2 "
           "+ (gamma + gamma_l/L) (sqrt(0.8 + VSB) - sqrt(0.8)) - (eta + eta_l/L) VDS")
OFF_FORM = "IOFF = W exp(sum of cij L^-i W^-j, i and j from 0 to 2)"


def fit_all(runs):
    fits = {}
    for (flavour, corner), run in runs.items():
        fits.setdefault(flavour, {})[corner] = fit_run(run)
    return fits


def document(fits, command):
    return {
        "generator": GENERATOR,
        "command": command,
        "units": {"w": "um", "l": "um", "voltage": "V", "current": "A", "temp": "C"},
        "model": {"on": ON_FORM, "off": OFF_FORM},
        "window": {"fit_floor": FIT_FLOOR, "report_floor": REPORT_FLOOR,
                   "min_vds_v": MIN_VDS_V},
        "accuracy": {"saturation_median_pct": SATURATION_MEDIAN_PCT,
                     "saturation_worst_pct": SATURATION_WORST_PCT,
                     "linear_median_pct": LINEAR_MEDIAN_PCT,
                     "linear_worst_pct": LINEAR_WORST_PCT,
                     "off_worst_factor": OFF_WORST_FACTOR},
        "fits": fits,
    }


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: fits file not found") from None
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: cannot read: {error}") from None
    if data.get("generator") != GENERATOR or "fits" not in data:
        raise FitError(f"{path}: not a fits file of {GENERATOR}")
    return data


def lookup(data, flavour, corner):
    try:
        return data["fits"][flavour][corner]
    except KeyError:
        raise FitError(f"no fit of {flavour} at {corner}") from None


def _cell(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def table(fits):
    header = ("Flavour", "Corner", "Sat median %", "Sat worst %",
              "Lin median %", "Lin worst %", "Off worst x", "Verdict")
    rows = [header]
    for flavour, corners in fits.items():
        for corner, fit in corners.items():
            figures = fit["errors"]
            rows.append((flavour, corner,
                         _cell(figures["saturation"]["median_pct"]),
                         _cell(figures["saturation"]["worst_pct"]),
                         _cell(figures["linear"]["median_pct"]),
                         _cell(figures["linear"]["worst_pct"]),
                         _cell(figures["off"]["worst_factor"], 2),
                         "miss" if fit["misses"] else "ok"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    last = len(header) - 1

    def line(row):
        cells = [text.ljust(width) if column in (0, 1, last) else text.rjust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        return "| " + " | ".join(cells) + " |"

    rule = "|" + "|".join("-" * (width + 2) if column in (0, 1, last) else "-" * (width + 1) + ":"
                          for column, width in enumerate(widths)) + "|"
    return "\n".join([line(rows[0]), rule] + [line(row) for row in rows[1:]])


def datasheet(fits, command):
    missed = [(flavour, corner, fit["misses"]) for flavour, corners in fits.items()
              for corner, fit in corners.items() if fit["misses"]]
    lines = [
        f"<!-- Generated by {GENERATOR} with: {command} -->",
        "",
        "# Device Fits",
        "",
        "## 1. Model",
        "",
        "Every flavour has one fit at every corner, made from the DC sweeps of "
        "the characterise stage on the grid of W = 0.42, 0.84 and 2.0 um by "
        "L = 0.35 to 1.4 um. The on-state current follows the Sakurai-Newton "
        "alpha-power law with an effective width and length, and the off "
        "current has a fit of its own. The forms are given in the following "
        "table. VSB is the reverse body bias and vT is kT/q at the corner "
        "temperature.",
        "",
        "| Current | Form |",
        "|---|---|",
        f"| On-state | {ON_FORM} |",
        f"| Off (VGS = 0, VDS = {OFF_VDS_V} V) | {OFF_FORM} |",
        "",
        "All voltages and currents are magnitudes, so a pfet is fitted with "
        "the same signs as an nfet. The threshold terms in W stand in for the "
        "kit's binning by width, because of which the leakage at W = 0.84 um "
        "can lie outside that of 0.42 um and 2.0 um. Between the width grid "
        "points the fits interpolate and have not been checked against ngspice.",
        "",
        "## 2. Accuracy",
        "",
        f"The on-state fit uses every point above {FIT_FLOOR:g} of the device's "
        f"own current at VGS = VDS = 1.2 V, and its errors are taken over the "
        f"points above {REPORT_FLOOR:g} of that current. A point lies in "
        "saturation when its VDS is at least the fitted VDSAT. The stated "
        "accuracy is given in the following table, and a fit that misses any "
        "line is marked as a miss.",
        "",
        "| Figure | Median | Worst |",
        "|---|---:|---:|",
        f"| ID in saturation | {SATURATION_MEDIAN_PCT:g}% | {SATURATION_WORST_PCT:g}% |",
        f"| ID in the linear region | {LINEAR_MEDIAN_PCT:g}% | {LINEAR_WORST_PCT:g}% |",
        f"| Off current | | factor {OFF_WORST_FACTOR:g} |",
        "",
        "## 3. Fit Errors",
        "",
        "The errors of every fit against its own sweeps are given in the "
        "following table.",
        "",
        table(fits),
        "",
        "## 4. Misses",
        "",
    ]
    if missed:
        lines += ["The fits that miss the stated accuracy are listed in the "
                  "following table. Most of the worst errors lie near threshold "
                  "under reverse body bias, where the smoothed overdrive does "
                  "not follow the kit's moderate inversion.",
                  "",
                  "| Flavour | Corner | Miss |",
                  "|---|---|---|"]
        lines += [f"| {flavour} | {corner} | {', '.join(reasons)} |"
                  for flavour, corner, reasons in missed]
    else:
        lines.append("Every fit meets the stated accuracy.")
    return "\n".join(lines) + "\n"


def write(fits, out_path, doc_path, command):
    out_path, doc_path = Path(out_path), Path(doc_path)
    text = json.dumps(document(fits, command), indent=1) + "\n"
    sheet = datasheet(fits, command)
    return (write_files({out_path.name: text}, out_path.parent)
            + write_files({doc_path.name: sheet}, doc_path.parent))
