# ---------------------------------------------------------------------------
# predict.py  Hand figures beside ngspice and extraction
# ---------------------------------------------------------------------------

import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import model, peer, sim, sizes
from .params import bench_params

# A hold SNM prediction further than this from ngspice is a miss
HOLD_MISS_PCT = 15.0

# Row, model key, bench figure, unit and the bench's own parameters, which
# go over the spec file's. The hand figure is compared only where it
# measures the same quantity as the bench.
COMPARED = (
    ("hold_snm",     "hold_snm_mv",       "hold.snm_mv",            "mV", {}),
    ("read_snm",     "read_snm_mv",       "read.snm_mv",            "mV", {}),
    ("read_margin",  "disturb_margin_mv", "read_disturb.margin_mv", "mV", {}),
    ("write_time",   "write_t90_ns",      "write.t90_ns",           "ns", {}),
    ("hold_leakage", "ileak_na",          "leakage.ileak_na",       "nA", {}),
    ("read_access",  "access_t50_ns",     "access.t50_ns",          "ns", {"cload": "250f"}),
)

# Hand figures that no bench prints as such
HAND_ONLY = (
    ("read_divider", "read_margin_mv",     "mV", "DC divider with Data_Out held, from the trip point"),
    ("handover",     "handover_margin_ns", "ns", "X settled before TH closes"),
)

# The 6T peer has a bench for its read SNM alone
PEER_COMPARED = (
    ("peer_read_snm", "read_snm_mv", "peer_read.snm_mv", "mV", {}),
)

PEER_HAND_ONLY = (
    ("hold_snm",     "hold_snm_mv",     "mV", "hold butterfly of the peer"),
    ("write_margin", "write_margin_mv", "mV", "trip point less the written level"),
    ("hold_leakage", "ileak_na",        "nA", "three off devices, bit lines at vdd"),
)


def _hand_10t(devices, fits, corner, spec):
    return model.figures(devices, fits, corner, spec.data_out_load_ff)


def _hand_peer(devices, fits, corner, spec):
    return peer.figures(devices, fits, corner)


ROWS = {
    sizes.CELL:      (COMPARED, HAND_ONLY, _hand_10t),
    sizes.PEER_CELL: (PEER_COMPARED, PEER_HAND_ONLY, _hand_peer),
}


class PredictError(RuntimeError):
    pass


@dataclass
class Line:
    cell: str
    row: str
    corner: str
    unit: str
    hand: float | None
    schematic: float | None = None
    extracted: float | None = None

    @staticmethod
    def _difference(value, reference):
        if value is None or reference is None or reference == 0:
            return None
        return 100.0 * (value - reference) / abs(reference)

    @property
    def schematic_pct(self):
        return self._difference(self.hand, self.schematic)

    @property
    def extracted_pct(self):
        return self._difference(self.hand, self.extracted)

    @property
    def miss(self):
        pct = self.schematic_pct
        return self.row == "hold_snm" and pct is not None and abs(pct) > HOLD_MISS_PCT


# ---------------------------------------------------------------------------
# Extracted figures of the last signoff run
# ---------------------------------------------------------------------------

def read_values(path):
    """Rows of spec/values.csv by (row, corner); None if there is no file."""
    path = Path(path)
    if not path.is_file():
        return None
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = {"row", "where", "value", "netlist"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise PredictError(f"{path}: expected the columns {', '.join(sorted(wanted))}")
        for number, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise PredictError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
            if entry["netlist"] == "layout":
                values[(entry["row"], entry["where"])] = value
    return values


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def lines(devices, fits, spec, bench_list, folder, values=None, workers=1, cell=sizes.CELL):
    if cell not in ROWS:
        raise PredictError(f"{cell}: no prediction rows, expected one of {', '.join(ROWS)}")
    compared, hand_only, hand_figures = ROWS[cell]

    benches = {bench.name: bench for bench in bench_list}
    common = bench_params(spec)
    jobs = []
    for _, _, figure, _, own in compared:
        bench = figure.partition(".")[0]
        if bench in benches:
            jobs += [(benches[bench], corner, {**common, **own}) for corner in spec.corners]

    schematic = {}
    if jobs:
        folder = Path(folder)
        netlist_path = sim.build_netlist(devices, folder, "alybitsizer predict", cell)
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            futures = [pool.submit(sim.run_bench, bench, netlist_path, corner,
                                   folder / f"{bench.name}_{corner.name}", params=params)
                       for bench, corner, params in jobs]
            for (bench, corner, _), future in zip(jobs, futures):
                schematic[(bench.name, corner.name)] = future.result().figures

    rows = {row.name for row in spec.rows}
    found = []
    for corner in spec.corners:
        hand = hand_figures(devices, fits, corner, spec)
        for row_name, key, figure, unit, own in compared:
            bench, _, name = figure.partition(".")
            line = Line(cell, row_name, corner.name, unit, hand.get(key))
            if bench in benches:
                line.schematic = schematic.get((bench, corner.name), {}).get(name)
            if values is not None and row_name in rows:
                where = " ".join([corner.name] + [f"{k}={v}" for k, v in own.items()])
                line.extracted = values.get((row_name, where))
            found.append(line)
        for row_name, key, unit, _ in hand_only:
            found.append(Line(cell, row_name, corner.name, unit, hand.get(key)))
    return found


def _cell(value, digits=4):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    return f"{value:.{digits}g}"


def _pct(value):
    return "-" if value is None else f"{value:+.1f}"


def table(found):
    header = (f"{'cell':<8} {'row':<13} {'corner':<8} {'unit':<4} {'hand':>9} "
              f"{'schematic':>9} {'diff %':>7} {'extracted':>9} {'diff %':>7}")
    text = [header, "-" * len(header)]
    for line in found:
        text.append(f"{line.cell:<8} {line.row:<13} {line.corner:<8} {line.unit:<4} "
                    f"{_cell(line.hand):>9} {_cell(line.schematic):>9} {_pct(line.schematic_pct):>7} "
                    f"{_cell(line.extracted):>9} {_pct(line.extracted_pct):>7}"
                    + ("  miss" if line.miss else ""))
    return text


def misses(found):
    return [line for line in found if line.miss]
