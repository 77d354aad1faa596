# ---------------------------------------------------------------------------
# liberty.py  Liberty views of the 8x8 tile
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import yaml

from alybitsizer.layout.array import TILE, array_name

CELL = array_name(TILE, TILE)
ROWS = range(TILE)
COLUMNS = range(TILE)


class LibertyError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Characterisation data
# ---------------------------------------------------------------------------

def _need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise LibertyError(f"{where}: no {key}")
    return mapping[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    return float(value)


def _numbers(values, where, length=None):
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: not a list of numbers")
    numbers = [_number(value, where) for value in values]
    if length is not None and len(numbers) != length:
        raise LibertyError(f"{where}: {len(numbers)} values against {length} loads")
    return numbers


def load_data(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: characterisation data not found") from None
    except yaml.YAMLError as error:
        raise LibertyError(f"{path}: does not parse: {error}") from None
    corners = _need(data, "corners", str(path))
    if not isinstance(corners, dict) or not corners:
        raise LibertyError(f"{path}: no corners")
    for name, corner in corners.items():
        check_corner(corner, f"{path}: {name}")
    return data


def check_corner(corner, where):
    for key in ("process", "temp", "vdd", "loads_pf", "read", "setup", "hold", "width",
                "capacitance_pf", "leakage_nw"):
        _need(corner, key, where)
    loads = _numbers(corner["loads_pf"], f"{where}: loads_pf")
    if any(later <= earlier for earlier, later in zip(loads, loads[1:])) or loads[0] <= 0:
        raise LibertyError(f"{where}: loads_pf must rise from above zero")
    for edge in ("rise", "fall"):
        table = _need(corner["read"], edge, f"{where}: read")
        for key in ("delay_ns", "transition_ns"):
            values = _numbers(_need(table, key, f"{where}: read {edge}"),
                              f"{where}: read {edge} {key}", len(loads))
            if min(values) <= 0:
                raise LibertyError(f"{where}: read {edge} {key} holds a value of zero or less")
        for kind in ("setup", "hold", "width"):
            _number(_need(corner[kind], edge, f"{where}: {kind}"), f"{where}: {kind} {edge}")
    for pin in ("DIN", "W", "WB", "R", "RB"):
        if _number(_need(corner["capacitance_pf"], pin, f"{where}: capacitance_pf"),
                   f"{where}: capacitance of {pin}") <= 0:
            raise LibertyError(f"{where}: capacitance of {pin} is zero or less")
    if _number(corner["leakage_nw"], f"{where}: leakage_nw") <= 0:
        raise LibertyError(f"{where}: leakage_nw is zero or less")


def lef_area(path):
    text = Path(path).read_text()
    found = re.search(rf"MACRO\s+{CELL}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.DOTALL)
    if not found:
        raise LibertyError(f"{path}: no SIZE for {CELL}")
    return float(found.group(1)) * float(found.group(2))


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------
# Published values are rounded up to the picosecond (constraints) or
# kept to four significant places (tables), so that the minima stay
# minima.

def ceil_ps(value):
    return -(-round(value * 1e6) // 1000) / 1000


def _values(numbers):
    return ", ".join(f"{number:.4g}" for number in numbers)


def _constraint(kind, related, rise, fall):
    return [f"      timing () {{",
            f"        related_pin : \"{related}\";",
            f"        timing_type : {kind}_falling;",
            f"        rise_constraint (scalar) {{ values (\"{ceil_ps(rise):.3f}\"); }}",
            f"        fall_constraint (scalar) {{ values (\"{ceil_ps(fall):.3f}\"); }}",
            "      }"]


def write(data, corner_name, area, source):
    corner = data["corners"][corner_name]
    check_corner(corner, corner_name)
    process = {"tt": 1.0, "ss": 1.0, "ff": 1.0}.get(corner["process"], 1.0)
    template = f"{CELL}_load"
    rows_w = " ".join(f"W{row}" for row in ROWS)
    rows_r = " ".join(f"R{row}" for row in ROWS)
    idle = " & ".join(f"!R{row}" for row in ROWS)
    read = corner["read"]
    lines = [
        f"/* {CELL}_{corner_name}.lib, written by alybitsizer liberty from {source}.",
        "   Constraints, widths, capacitances and leakage are from ngspice runs on",
        f"   the extracted tile at {corner['process']}, {corner['temp']:g} C and {corner['vdd']:g} V."
        " The 1.0 ns write",
        "   pulse and the 0.5 ns gap from W falling to R rising are the operating",
        "   contract of the datasheet and the Verilog model, not constraints here.",
        "   A read delay is that of the slowest column of a word whose neighbouring",
        "   columns differ, read just after a read of the inverse word on another",
        "   row, so DOUT starts from the level that that read left on it.",
        "   Every input edge was a straight ramp of 0.1 ns. The scalar constraints",
        "   were characterised with such edges and were seen to fail with slower",
        "   ones. */",
        f"library ({CELL}_{corner_name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        "  slew_lower_threshold_pct_rise : 10;",
        "  slew_upper_threshold_pct_rise : 90;",
        "  slew_lower_threshold_pct_fall : 10;",
        "  slew_upper_threshold_pct_fall : 90;",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        f"  nom_process : {process:g};",
        f"  nom_voltage : {corner['vdd']:g};",
        f"  nom_temperature : {corner['temp']:g};",
        f"  operating_conditions ({corner_name}) {{",
        f"    process : {process:g};",
        f"    voltage : {corner['vdd']:g};",
        f"    temperature : {corner['temp']:g};",
        "  }",
        f"  default_operating_conditions : {corner_name};",
        f"  lu_table_template ({template}) {{",
        "    variable_1 : total_output_net_capacitance;",
        f"    index_1 (\"{_values(corner['loads_pf'])}\");",
        "  }",
        f"  cell ({CELL}) {{",
        f"    area : {area:.3f};",
        "    interface_timing : true;",
        f"    cell_leakage_power : {corner['leakage_nw']:.4g};",
        "    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }",
        "    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }",
    ]
    capacitance = corner["capacitance_pf"]
    for column in COLUMNS:
        lines += [f"    pin (DIN{column}) {{",
                  "      direction : input;",
                  f"      capacitance : {capacitance['DIN']:.4g};"]
        lines += _constraint("setup", rows_w, corner["setup"]["rise"], corner["setup"]["fall"])
        lines += _constraint("hold", rows_w, corner["hold"]["rise"], corner["hold"]["fall"])
        lines += ["    }"]
    for column in COLUMNS:
        lines += [f"    pin (DOUT{column}) {{",
                  "      direction : output;",
                  f"      three_state : \"{idle}\";",
                  "      timing () {",
                  f"        related_pin : \"{rows_r}\";",
                  "        timing_type : three_state_enable;",
                  "        timing_sense : non_unate;"]
        for group, edge, key in (("cell_rise", "rise", "delay_ns"),
                                 ("rise_transition", "rise", "transition_ns"),
                                 ("cell_fall", "fall", "delay_ns"),
                                 ("fall_transition", "fall", "transition_ns")):
            lines.append(f"        {group} ({template}) {{ values (\"{_values(read[edge][key])}\"); }}")
        lines += ["      }", "    }"]
    width = max(corner["width"]["rise"], corner["width"]["fall"])
    for row in ROWS:
        lines += [f"    pin (W{row}) {{",
                  "      direction : input;",
                  f"      capacitance : {capacitance['W']:.4g};",
                  f"      min_pulse_width_high : {ceil_ps(width):.3f};",
                  "    }"]
        for pin in ("WB", "R", "RB"):
            lines += [f"    pin ({pin}{row}) {{",
                      "      direction : input;",
                      f"      capacitance : {capacitance[pin]:.4g};",
                      "    }"]
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def write_all(data_path, lef_path, corners=None):
    data = load_data(data_path)
    area = lef_area(lef_path)
    names = corners or list(data["corners"])
    files = {}
    for name in names:
        if name not in data["corners"]:
            raise LibertyError(f"{data_path}: no corner {name}")
        files[f"{CELL}_{name}.lib"] = write(data, name, area, Path(data_path).name)
    return files


# ---------------------------------------------------------------------------
# Reader of the tile's own Liberty
# ---------------------------------------------------------------------------

def _group(text, head):
    """Body of the first group that starts with head, braces matched."""
    start = text.find(head)
    if start < 0:
        return None
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise LibertyError(f"unbalanced braces after {head!r}")


def _table(body, group):
    found = re.search(rf"\b{group}\s*\([^)]*\)\s*\{{\s*values\s*\(\s*\"([^\"]*)\"", body)
    if not found:
        raise LibertyError(f"no {group} table")
    return [float(value) for value in found.group(1).split(",")]


def _attribute(body, name):
    found = re.search(rf"\b{name}\s*:\s*([-+\d.eE]+)\s*;", body)
    if not found:
        raise LibertyError(f"no {name}")
    return float(found.group(1))


def read(path):
    """Figures of the tile's Liberty that the project re-simulates."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty not found") from None
    try:
        template = _group(text, "lu_table_template")
        if template is None:
            raise LibertyError("no lu_table_template")
        loads = [float(value) for value in
                 re.search(r"index_1\s*\(\s*\"([^\"]*)\"", template).group(1).split(",")]
        dout = _group(text, "pin (DOUT0)")
        din = _group(text, "pin (DIN0)")
        w = _group(text, "pin (W0)")
        if dout is None or din is None or w is None:
            raise LibertyError("no DOUT0, DIN0 or W0 pin")
        figures = {"loads_pf": loads, "read": {}}
        for edge in ("rise", "fall"):
            figures["read"][edge] = {
                "delay_ns": _table(dout, f"cell_{edge}"),
                "transition_ns": _table(dout, f"{edge}_transition")}
        for kind in ("setup", "hold"):
            timing = re.search(rf"timing_type\s*:\s*{kind}_falling\s*;(.*?)\}}\s*\}}", din,
                               re.DOTALL)
            if not timing:
                raise LibertyError(f"no {kind}_falling timing on DIN0")
            body = timing.group(1)
            figures[kind] = {edge: float(re.search(
                rf"{edge}_constraint\s*\(scalar\)\s*\{{\s*values\s*\(\s*\"([^\"]*)\"",
                body).group(1)) for edge in ("rise", "fall")}
        figures["width"] = _attribute(w, "min_pulse_width_high")
        figures["capacitance_pf"] = {"DIN": _attribute(din, "capacitance"),
                                     "W": _attribute(w, "capacitance")}
        for pin in ("WB", "R", "RB"):
            body = _group(text, f"pin ({pin}0)")
            if body is None:
                raise LibertyError(f"no {pin}0 pin")
            figures["capacitance_pf"][pin] = _attribute(body, "capacitance")
        figures["leakage_nw"] = _attribute(text, "cell_leakage_power")
    except (LibertyError, AttributeError, ValueError) as error:
        raise LibertyError(f"{path}: {error}") from None
    for edge, table in figures["read"].items():
        for key, values in table.items():
            if len(values) != len(loads):
                raise LibertyError(f"{path}: {edge} {key} has {len(values)} values against "
                                   f"{len(loads)} loads")
    return figures


def interpolate(loads, values, load):
    """Linear in load between the table's points, as the timer reads it."""
    if not loads[0] <= load <= loads[-1]:
        raise LibertyError(f"{load} pF lies outside the table, {loads[0]} to {loads[-1]} pF")
    for index in range(len(loads) - 1):
        if loads[index] <= load <= loads[index + 1]:
            share = (load - loads[index]) / (loads[index + 1] - loads[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise LibertyError(f"{load} pF: no span")
