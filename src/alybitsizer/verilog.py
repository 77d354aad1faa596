# ---------------------------------------------------------------------------
# verilog.py  Verilog model of the tile and its pattern check
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from itertools import groupby
from pathlib import Path

from alybitsizer import pattern
from alybitsizer.layout.array import TILE, array_name, array_ports
from alybitsizer.schematic import TEMPLATES

GENERATOR = "alybitsizer.verilog"
MODEL_TEMPLATE = "tile.v.j2"
TESTBENCH_NAME = "pattern_tb"
LEVELS = ("0", "1", "2")

# Time allowed to compile and to run the pattern testbench, in s
TOOL_TIMEOUT = 120


class VerilogError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    read_rise: float
    read_fall: float
    setup: float
    hold: float
    width: float

    def check(self):
        for name, value in vars(self).items():
            if not math.isfinite(value):
                raise VerilogError(f"{name} of {value} ns is not a number")
        for name in ("read_rise", "read_fall", "width"):
            if getattr(self, name) <= 0:
                raise VerilogError(f"{name} must be positive, not {getattr(self, name):g} ns")
        if self.setup + self.hold <= 0:
            raise VerilogError(f"setup {self.setup:g} ns and hold {self.hold:g} ns leave "
                               f"no window around W falling")

    @property
    def joined(self):
        """A negative limit needs $setuphold, because $setup and $hold take none."""
        return self.setup < 0 or self.hold < 0

    def words(self):
        return ["--read-rise", _figure(self.read_rise), "--read-fall", _figure(self.read_fall),
                "--setup", _figure(self.setup), "--hold", _figure(self.hold),
                "--width", _figure(self.width)]


# The model's delays are the tt corner's read into the spec's 50 fF, which
# lies inside the read tables of every corner, and its limits the larger
# edge's at tt.
DATA_CORNER = "tt"
DATA_LOAD_PF = 0.05


def timing_from_data(path, corner=DATA_CORNER, load_pf=DATA_LOAD_PF):
    from alybitsizer import liberty

    try:
        data = liberty.load_data(path)
        if corner not in data["corners"]:
            raise VerilogError(f"{path}: no corner {corner}")
        figures = data["corners"][corner]
        read = {edge: liberty.interpolate(figures["loads_pf"], figures["read"][edge]["delay_ns"],
                                          load_pf) for edge in ("rise", "fall")}
    except liberty.LibertyError as error:
        raise VerilogError(str(error)) from None

    # Limits are rounded up to the picosecond, as the Liberty writes them
    def larger(kind):
        return liberty.ceil_ps(max(figures[kind]["rise"], figures[kind]["fall"]))

    return Timing(round(read["rise"], 3), round(read["fall"], 3), larger("setup"),
                  larger("hold"), larger("width"))


def _figure(value):
    return f"{value:g}"


@dataclass(frozen=True)
class _Port:
    name: str
    direction: str


def model(timing, command, rows=TILE, columns=TILE):
    timing.check()
    ports = [_Port(name, "output" if name.startswith("DOUT") else "input ")
             for name in array_ports(rows, columns) if name not in ("VDD", "VSS")]
    values = {name: _figure(value) for name, value in vars(timing).items()}
    return TEMPLATES.get_template(MODEL_TEMPLATE).render(
        name=array_name(rows, columns),
        command=command,
        ports=ports,
        rows=range(rows),
        columns=range(columns),
        din=", ".join(f"DIN{column}" for column in reversed(range(columns))),
        gap=_figure(pattern.GAP),
        timing=dict(values, joined=timing.joined))


# ---------------------------------------------------------------------------
# Pattern testbench
# ---------------------------------------------------------------------------
# Every edge is placed at the 50% point of the bench's source and every
# sample at the bench's sample time, rounded to whole picoseconds. A sample
# goes ahead of any input change at the same time, because ngspice reads
# its time point before such an edge can move Data_Out.

def _picoseconds(time):
    return round(time * 1000)


def _both(name, row, high):
    first, second = ("1'b1", "1'b0") if high else ("1'b0", "1'b1")
    return f"{name}{row} = {first}; {name}B{row} = {second};"


def testbench(patterns):
    schedule = pattern.Schedule(patterns)
    events = []
    for row in range(schedule.rows):
        for name, pulses in (("W", schedule.w[row]), ("R", schedule.r[row])):
            for rise, fall in pulses:
                events.append((_picoseconds(rise), 1, _both(name, row, True)))
                events.append((_picoseconds(fall), 1, _both(name, row, False)))
    for column in range(schedule.columns):
        for time, sign in pattern.changes(schedule.din[column]):
            events.append((_picoseconds(time), 1, f"DIN{column} = 1'b{int(sign > 0)};"))
    levels = " ".join(["%0d"] * schedule.columns)
    outputs = ", ".join(f"level(DOUT{column})" for column in range(schedule.columns))
    for read in schedule.reads:
        events.append((_picoseconds(read.sample), 0,
                       f'$display("sample {read.pattern} {read.row} {levels}", {outputs});'))
    events.sort(key=lambda event: event[:2])

    columns, rows = range(schedule.columns), range(schedule.rows)
    name = array_name(schedule.rows, schedule.columns)
    lines = [
        "// " + "-" * 75,
        f"// {TESTBENCH_NAME}.v  Pattern bench of the tile in Verilog",
        "// " + "-" * 75,
        f"// Generated by {GENERATOR} from the plan and schedule of alybitsizer.pattern.",
        "",
        "`timescale 1ns/1ps",
        "",
        f"module {TESTBENCH_NAME};",
        "",
        "    reg  " + ", ".join(f"DIN{column}" for column in columns) + ";",
        *[f"    reg  W{row}, WB{row}, R{row}, RB{row};" for row in rows],
        "    wire " + ", ".join(f"DOUT{column}" for column in columns) + ";",
        "",
        f"    {name} dut (",
        *[f"        .DIN{column}(DIN{column}), .DOUT{column}(DOUT{column})," for column in columns],
        *[f"        .W{row}(W{row}), .WB{row}(WB{row}), .R{row}(R{row}), .RB{row}(RB{row})"
          + ("," if row < schedule.rows - 1 else "") for row in rows],
        "    );",
        "",
        "    function integer level(input value);",
        "        level = value === 1'b1 ? 1 : value === 1'b0 ? 0 : 2;",
        "    endfunction",
        "",
        "    initial begin",
    ]
    lines += [f"        {_both('W', row, False)} {_both('R', row, False)}" for row in rows]
    lines.append("        " + " ".join(f"DIN{column} = 1'b{schedule.din[column][0][1]};"
                                       for column in columns))

    now = 0
    for time, group in groupby(events, key=lambda event: event[0]):
        statements = " ".join(statement for _, _, statement in group)
        lines.append(f"        #{(time - now) / 1000:.3f} {statements}")
        now = time
    lines += [f"        #{(_picoseconds(schedule.stop) - now) / 1000:.3f} $finish;",
              "    end", "", "endmodule"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise VerilogError(f"{name} not found on PATH, so the Verilog check cannot run")
    return path


def simulate(model_path, testbench_text, work):
    """Output of vvp for the testbench against the model, compiled with its specify block."""
    compiler, runner = _tool("iverilog"), _tool("vvp")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="verilog_check_", dir=work) as name:
        folder = Path(name).resolve()
        bench = folder / f"{TESTBENCH_NAME}.v"
        bench.write_text(testbench_text)
        compiled = folder / f"{TESTBENCH_NAME}.vvp"
        _run([compiler, "-g2005", "-gspecify", "-o", str(compiled), str(bench),
              str(Path(model_path).resolve())], folder, "iverilog")
        return _run([runner, "-n", str(compiled)], folder, "vvp")


def _run(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise VerilogError(f"{name} took over {TOOL_TIMEOUT} s") from None
    if result.returncode != 0:
        detail = (result.stderr or result.stdout).strip()[-2000:]
        raise VerilogError(f"{name} failed (exit {result.returncode}):\n{detail}")
    return result.stdout


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    pattern: str
    row: int
    levels: tuple
    line: int


def samples(text, source, columns=TILE):
    """Every sample line of a log, in order. A malformed one is an error."""
    found = []
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "sample":
            continue
        if (len(words) != 3 + columns or not words[2].isdigit()
                or any(word not in LEVELS for word in words[3:])):
            raise VerilogError(f"{source}:{index}: unparsed sample line {line.strip()!r}, "
                               f"expected 'sample PATTERN ROW' and {columns} levels of 0, 1 or 2")
        found.append(Sample(words[1], int(words[2]), tuple(int(word) for word in words[3:]),
                            index))
    return found


@dataclass(frozen=True)
class Comparison:
    compared: int
    differing: int
    problems: list


def compare(model_samples, log_samples, source):
    """Bits compared and the lines that describe each disagreement."""
    problems = []
    if not log_samples:
        return Comparison(0, 0, [f"{source}: no sample lines"])

    expected = {(sample.pattern, sample.row): sample for sample in model_samples}
    seen = set()
    compared = differing = 0
    for sample in log_samples:
        key = (sample.pattern, sample.row)
        if key not in expected or key in seen:
            problems.append(f"{source}:{sample.line}: extra sample line for "
                            f"{sample.pattern} row {sample.row}")
            continue
        seen.add(key)
        wanted = expected[key]
        for column, (read, modelled) in enumerate(zip(sample.levels, wanted.levels)):
            compared += 1
            if read != modelled:
                differing += 1
                problems.append(f"{source}:{sample.line}: {sample.pattern} row {sample.row} "
                                f"column {column}: transistor level {read}, model {modelled}")
    for sample in model_samples:
        if (sample.pattern, sample.row) not in seen:
            problems.append(f"{source}: missing sample line for {sample.pattern} row {sample.row}")
    return Comparison(compared, differing, problems)


def check(model_path, logs, work):
    """Compare every log with the model. Returns (log, Comparison) pairs."""
    model_path = Path(model_path)
    if not model_path.is_file():
        raise FileNotFoundError(f"{model_path}: model not found")
    for log in logs:
        if not Path(log).is_file():
            raise FileNotFoundError(f"{log}: log not found")

    patterns = pattern.plan()
    output = simulate(model_path, testbench(patterns), work)
    modelled = samples(output, "testbench")
    planned = len(pattern.Schedule(patterns).reads)
    if len(modelled) != planned:
        raise VerilogError(f"testbench printed {len(modelled)} sample lines, not {planned}")

    results = []
    for log in logs:
        try:
            found = samples(Path(log).read_text(errors="replace"), log)
        except VerilogError as error:
            results.append((log, Comparison(0, 0, [str(error)])))
            continue
        results.append((log, compare(modelled, found, log)))
    return results
