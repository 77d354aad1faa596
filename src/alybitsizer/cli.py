# ---------------------------------------------------------------------------
# cli.py  Command line of alybitsizer
# ---------------------------------------------------------------------------

import argparse
import os
import shlex
import sys
import time
from pathlib import Path

from alybitsizer import netlist, schematic, sizes, spec

DEFAULT_SIZES = "design/sram10t.sizes.yaml"
DEFAULT_VIEWS_DIR = "build/xschem"
DEFAULT_SCHEMATIC = "views/xschem/sram10t.sch"
DEFAULT_NETLIST_DIR = "build/netlist"
DEFAULT_LEF_DIR = "build/lef"
DEFAULT_GDS_DIR = "build/gds"

EXIT_FAILED = 1
EXIT_BAD_INPUT = 2


class InputError(Exception):
    pass


def command_line(*words):
    return " ".join(shlex.quote(str(word)) for word in ("alybitsizer",) + words)


# ---------------------------------------------------------------------------
# Subcommands
# ---------------------------------------------------------------------------

def run_check_sizes(arguments):
    design = sizes.load(arguments.file)
    print(f"{'device':<7} {'model':<30} {'w (um)':>7} {'l (um)':>7}")
    for device in design:
        print(f"{device.name:<7} {device.model:<30} {device.w:>7.2f} {device.l:>7.2f}")
    print(f"{arguments.file}: ok")


def run_schematic(arguments):
    design = sizes.load(arguments.sizes)
    # The folder is left out, so that a view built into build/ equals the
    # committed one.
    command = command_line("schematic", "--sizes", arguments.sizes)
    for path in schematic.write(design, arguments.out, command):
        print(f"wrote {path}")


def run_netlist(arguments):
    if not Path(arguments.schematic).is_file():
        raise InputError(f"{arguments.schematic}: schematic not found")
    command = command_line("netlist", "--schematic", arguments.schematic,
                           "--out", arguments.out)
    print(f"wrote {netlist.build(arguments.schematic, arguments.out, command)}")


def run_spec(arguments):
    for line in spec.describe(spec.load(arguments.spec)):
        print(line)


def run_params(arguments):
    from alybitsizer import params

    conditions = spec.load(arguments.spec)
    words = ["params"] + (["--spec", arguments.spec] if arguments.spec else [])
    for path in params.write(conditions, arguments.out, command_line(*words)):
        print(f"wrote {path}")


def run_pattern(arguments):
    from alybitsizer import atomic, pattern

    patterns = pattern.plan()
    out = Path(arguments.out)
    atomic.write_files({out.name: pattern.deck(patterns)}, out.parent)
    print(f"wrote {out}: {len(patterns)} patterns, {pattern.bits_planned(patterns)} bits read")


# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

def run_datasheet(arguments):
    from alybitsizer import atomic, datasheet, params

    conditions = spec.load(arguments.spec)
    words = ["datasheet"] + (["--spec", arguments.spec] if arguments.spec else [])
    for option, dest in (("sizes", "sizes"), ("limits", "limits"), ("config", "config"),
                         ("run", "runs"), ("liberty", "liberty")):
        for path, label in getattr(arguments, dest) or ():
            words += [f"--{option}", path, label]
    words += ["--netlist", *arguments.netlist, "--out", arguments.out]
    out = Path(arguments.out)

    started = time.monotonic()
    try:
        inputs = datasheet.read_inputs(
            command_line(*words), arguments.sizes or [], arguments.limits or [],
            arguments.config or [], arguments.runs or [], arguments.liberty or [],
            tuple(arguments.netlist), conditions, plots=out.stem)
        results = datasheet.build(inputs, params.bench_params(conditions), arguments.work)
    except datasheet.DatasheetError as error:
        raise InputError(f"{error}; {arguments.out} not written") from None
    except datasheet.WaveformError as error:
        print(f"alybitsizer: waveform run: {error}; {arguments.out} not written",
              file=sys.stderr)
        return EXIT_FAILED

    files = {out.name: datasheet.document(inputs, results)}
    files.update({f"{out.stem}/{name}": data
                  for name, data in datasheet.plots(inputs, results).items()})
    for path in atomic.write_files(files, out.parent):
        print(f"wrote {path}")
    print(f"datasheet in {time.monotonic() - started:.1f} s")


# ---------------------------------------------------------------------------
# Verilog model and its check
# ---------------------------------------------------------------------------

DEFAULT_MODEL = "views/verilog/sram10t_8x8.v"


def run_verilog(arguments):
    from alybitsizer import atomic, verilog

    numbers = (arguments.read_rise, arguments.read_fall, arguments.setup, arguments.hold,
               arguments.width)
    try:
        if arguments.data:
            if any(number is not None for number in numbers):
                raise InputError("give either --data or the five timing figures, not both")
            timing = verilog.timing_from_data(arguments.data)
            words = ["--data", arguments.data]
        else:
            if any(number is None for number in numbers):
                raise InputError("give --data, or every one of --read-rise, --read-fall, "
                                 "--setup, --hold and --width")
            timing = verilog.Timing(*numbers)
            words = timing.words()
        # The folder is left out, as for the schematic, so that a model built
        # into build/ equals the committed one.
        command = command_line("verilog", *words)
        text = verilog.model(timing, command)
    except verilog.VerilogError as error:
        raise InputError(str(error)) from None
    out = Path(arguments.out)
    atomic.write_files({out.name: text}, out.parent)
    print(f"wrote {out}")


def run_verilog_check(arguments):
    from alybitsizer import verilog

    try:
        results = verilog.check(arguments.model, arguments.logs, arguments.work)
    except FileNotFoundError as error:
        raise InputError(str(error)) from None
    except verilog.VerilogError as error:
        print(f"alybitsizer: {error}", file=sys.stderr)
        return EXIT_FAILED

    failed = False
    for log, comparison in results:
        for problem in comparison.problems:
            print(problem, file=sys.stderr)
        print(f"{log}: {comparison.compared} bits compared, {comparison.differing} differ"
              + ("; FAILED" if comparison.problems else ""))
        failed = failed or bool(comparison.problems)
    return EXIT_FAILED if failed else 0


# ---------------------------------------------------------------------------
# Layout subcommand
# ---------------------------------------------------------------------------

def run_layout(arguments):
    # klayout is imported here, so that the other subcommands work without it
    from alybitsizer.layout import generate

    result = generate.main(arguments.sizes, arguments.out, arguments.lef)
    return 0 if result is None else result


# ---------------------------------------------------------------------------
# Characterisation and fits
# ---------------------------------------------------------------------------

DEFAULT_CHARACTERISE_DIR = "build/characterise"
DEFAULT_FITS = "design/fits.json"
DEFAULT_FITS_DOC = "doc/fits.md"
DEFAULT_CONFIG = "signoff/sram10t.toml"
DEFAULT_VALUES = "build/signoff/sram10t/spec/values.csv"
DEFAULT_TIMING = "design/sram10t_8x8.timing.yaml"
DEFAULT_MODELS = "signoff/sram10t_8x8.toml"


def _pick(names, wanted, kind):
    unknown = [name for name in wanted or () if name not in names]
    if unknown:
        raise InputError(f"{', '.join(unknown)}: no such {kind} in the spec file, "
                         f"expected one of {', '.join(names)}")
    return [name for name in names if not wanted or name in wanted]


def run_characterise(arguments):
    from alybitsizer import batch, characterise
    from alybitsizer import spec as spec_file

    conditions = spec_file.load()
    flavours = _pick(list(conditions.flavours), arguments.flavour, "flavour")
    names = _pick([corner.name for corner in conditions.corners], arguments.corner, "corner")
    corners = [corner for corner in conditions.corners if corner.name in names]

    words = ["characterise"]
    for flavour in arguments.flavour or ():
        words += ["--flavour", flavour]
    for name in arguments.corner or ():
        words += ["--corner", name]
    words += ["--out", arguments.out]

    started = time.monotonic()
    try:
        results = characterise.run_all(flavours, corners, arguments.out,
                                       command_line(*words), arguments.jobs)
    except batch.BatchError as error:
        print(f"alybitsizer: {error}", file=sys.stderr)
        return EXIT_FAILED
    except characterise.CharacteriseError as error:
        raise InputError(str(error)) from None
    for folder, seconds in results:
        print(f"wrote {folder}  ({seconds:.1f} s)")
    print(f"{len(results)} runs in {time.monotonic() - started:.1f} s wall time")


def run_fit(arguments):
    from alybitsizer import characterise, fit
    from alybitsizer import spec as spec_file

    conditions = spec_file.load()
    names = [corner.name for corner in conditions.corners]
    command = command_line("fit", "--in", arguments.input, "--out", arguments.out,
                           "--doc", arguments.doc)
    try:
        runs = characterise.read_all(arguments.input, conditions.flavours, names)
        fits = fit.fit_all(runs)
    except (characterise.CharacteriseError, fit.FitError) as error:
        raise InputError(str(error)) from None

    print(fit.table(fits))
    for path in fit.write(fits, arguments.out, arguments.doc, command):
        print(f"wrote {path}")


# ---------------------------------------------------------------------------
# Prediction and sizing
# ---------------------------------------------------------------------------

def _cores(jobs):
    return jobs if jobs else max(1, len(os.sched_getaffinity(0)))


def _unwritten(error, note):
    # The note goes on the first line of the error, ahead of any detail lines
    first, _, rest = str(error).partition("\n")
    return f"alybitsizer: {first}; {note}" + (f"\n{rest}" if rest else "")


def run_predict(arguments):
    from alybitsizer import fit, model, predict, sim
    from alybitsizer import spec as spec_file

    conditions = spec_file.load(arguments.spec)
    design = sizes.load(arguments.sizes)
    try:
        fits = fit.load(arguments.fits)
        bench_list = sim.benches(arguments.config)
        values = predict.read_values(arguments.values)
        found = predict.lines(design.devices, fits, conditions, bench_list,
                              arguments.work, values, _cores(arguments.jobs), design.cell)
    except (fit.FitError, model.ModelError, predict.PredictError) as error:
        raise InputError(str(error)) from None
    except sim.SimError as error:
        print(f"alybitsizer: {error}", file=sys.stderr)
        return EXIT_FAILED

    if values is None:
        print(f"note: {arguments.values} not found, so the extracted column is empty "
              f"(run signoff first)")
    for line in predict.table(found):
        print(line)
    missed = predict.misses(found)
    for line in missed:
        print(f"miss: hold_snm at {line.corner}: hand {line.hand:.1f} mV, "
              f"ngspice {line.schematic:.1f} mV ({line.schematic_pct:+.1f}%, "
              f"more than {predict.HOLD_MISS_PCT:g}% away)")
    print(f"{len(missed)} hold SNM misses")


# Defaults of the size options for each cell. An option that a cell has no
# entry for does not apply to it and is refused.
SIZE_OPTIONS = ("config", "hand_count", "population", "generations", "start", "compare",
                "out", "work")
SIZE_DEFAULTS = {
    sizes.CELL: {"config": DEFAULT_CONFIG, "hand_count": 8000, "population": 8,
                 "generations": 2, "start": None, "compare": None, "out": DEFAULT_SIZES,
                 "work": "build/size"},
    sizes.PEER_CELL: {"hand_count": 2000, "out": "design/sram6t.sizes.yaml",
                      "work": "build/size_sram6t"},
}


def _size_defaults(arguments):
    defaults = SIZE_DEFAULTS[arguments.cell]
    for option in SIZE_OPTIONS:
        value = getattr(arguments, option)
        if option in defaults:
            if value is None:
                setattr(arguments, option, defaults[option])
        elif value is not None:
            raise InputError(f"--{option.replace('_', '-')} does not apply to {arguments.cell}")


def run_size(arguments):
    _size_defaults(arguments)
    if arguments.cell == sizes.PEER_CELL:
        return run_peer_size(arguments)

    from alybitsizer import atomic, fit, mismatch, model, sim, study
    from alybitsizer import size as sizing
    from alybitsizer import spec as spec_file

    conditions = spec_file.load(arguments.spec)
    words = ["size", "--hand-count", arguments.hand_count, "--population", arguments.population,
             "--generations", arguments.generations, "--seed", arguments.seed]
    if arguments.spec:
        words += ["--spec", arguments.spec]
    if arguments.config != DEFAULT_CONFIG:
        words += ["--config", arguments.config]
    if arguments.start:
        words += ["--start", arguments.start]
    if arguments.compare:
        words += ["--compare", arguments.compare]
    words += ["--out", arguments.out]
    command = command_line(*words)
    settings = sizing.Settings(arguments.hand_count, arguments.population,
                               arguments.generations, arguments.seed)
    try:
        fits = fit.load(arguments.fits)
        problem = sizing.Problem(spec=conditions, fits=fits,
                                 space=sizing.make_space(sizes.CELL, conditions.flavours),
                                 bench_list=sim.benches(arguments.config),
                                 extra_rows=tuple(sim.config_rows(arguments.config)),
                                 folder=Path(arguments.work), command=command,
                                 workers=_cores(arguments.jobs))
        start = [sizes.load(arguments.start).devices] if arguments.start else []
        started = time.monotonic()
        best, refiner, ranked = sizing.size(problem, settings, start)
    except (fit.FitError, model.ModelError) as error:
        raise InputError(str(error)) from None
    except (sizing.SizeError, sim.SimError) as error:
        print(_unwritten(error, "no sizes file written"), file=sys.stderr)
        return EXIT_FAILED

    sizing_seconds = time.monotonic() - started
    print(f"sizing took {sizing_seconds:.0f} s", flush=True)

    # The chosen candidate under mismatch, before the sizes file is written
    started = time.monotonic()
    try:
        spread, skipped = sizing.mismatch_runs(problem, best.devices)
    except (mismatch.MismatchError, sim.SimError) as error:
        print(f"alybitsizer: mismatch runs: {error}; no sizes file written", file=sys.stderr)
        return EXIT_FAILED
    print(f"mismatch runs took {time.monotonic() - started:.0f} s", flush=True)
    for line in mismatch.header_lines(spread):
        print(line)
    lines = sizing.header(best, command, len(ranked), refiner, settings.seed,
                          sizing.not_judged(problem), spread, skipped, conditions.monte_carlo)
    text = sim.render_sizes(best.devices, lines)
    out = Path(arguments.out)
    atomic.write_files({out.name: text}, out.parent)
    print(text, end="")
    print(f"wrote {arguments.out}", flush=True)

    # The black-box search runs after the sizes file is written, so that its
    # failure cannot cost the result
    if arguments.compare:
        started = time.monotonic()
        try:
            blind = sizing.black_box(problem, settings)
        except sim.SimError as error:
            print(f"alybitsizer: black-box search: {error}; {arguments.compare} not written",
                  file=sys.stderr)
            return EXIT_FAILED
        blind_seconds = time.monotonic() - started
        print(f"black-box search took {blind_seconds:.0f} s", flush=True)

        # The hot leakage study of the sizes just written
        compare = Path(arguments.compare)
        try:
            leakage = _leakage_study(arguments.out, conditions, fits, arguments.config,
                                     Path(arguments.work) / "study", command,
                                     _cores(arguments.jobs), settings)
        except (study.StudyError, sim.SimError, sizing.SizeError) as error:
            print(f"alybitsizer: hot leakage study: {error}; {arguments.compare} not written",
                  file=sys.stderr)
            return EXIT_FAILED
        files = {compare.name: sizing.comparison_text(
            command, settings, refiner, blind, len(ranked), sizing_seconds, blind_seconds,
            _cores(arguments.jobs)) + "\n" + study.section(leakage, conditions, 2, command,
                                                          compare.stem)}
        files.update(study.sizes_files(leakage.attempts, compare.stem, arguments.out, command))
        for path in atomic.write_files(files, compare.parent):
            print(f"wrote {path}")


def _leakage_study(sizes_path, conditions, fits, config, folder, command, workers, settings):
    from alybitsizer import sim, study

    problem = study.hand_problem(conditions, fits, config, folder / "hand", command, workers)
    runner = study.Runner(conditions, sim.benches(config), workers, command)
    return study.run(sizes_path, conditions, problem, settings, runner, folder, config)


def run_study_leakage(arguments):
    from alybitsizer import atomic, fit, model, sim, study
    from alybitsizer import size as sizing
    from alybitsizer import spec as spec_file

    conditions = spec_file.load(arguments.spec)
    words = ["study-leakage", "--sizes", arguments.sizes]
    if arguments.spec:
        words += ["--spec", arguments.spec]
    if arguments.config != DEFAULT_CONFIG:
        words += ["--config", arguments.config]
    words += ["--hand-count", arguments.hand_count, "--seed", arguments.seed,
              "--out", arguments.out]
    if arguments.section:
        words += ["--section", arguments.section]
    command = command_line(*words)
    settings = sizing.Settings(hand_count=arguments.hand_count, seed=arguments.seed)
    out = Path(arguments.out)

    # An appended study needs its document before the long runs start
    existing = None
    if arguments.section:
        if not out.is_file():
            raise InputError(f"{arguments.out}: no document to append section "
                             f"{arguments.section} to")
        existing = out.read_text()
        try:
            study.appended(existing, "", arguments.section)
        except study.StudyError as error:
            raise InputError(f"{arguments.out}: {error}") from None

    started = time.monotonic()
    try:
        sizes.load(arguments.sizes)
        fits = fit.load(arguments.fits)
        leakage = _leakage_study(arguments.sizes, conditions, fits, arguments.config,
                                 Path(arguments.work), command, _cores(arguments.jobs),
                                 settings)
    except (fit.FitError, model.ModelError) as error:
        raise InputError(str(error)) from None
    except (study.StudyError, sim.SimError, sizing.SizeError) as error:
        print(f"alybitsizer: {error}; {arguments.out} not written", file=sys.stderr)
        return EXIT_FAILED

    if existing is None:
        files = {out.name: study.document(leakage, conditions, command, out.stem)}
    else:
        files = {out.name: study.appended(existing, study.section(
            leakage, conditions, arguments.section, command, out.stem), arguments.section)}
    files.update(study.sizes_files(leakage.attempts, out.stem, arguments.sizes, command))
    for path in atomic.write_files(files, out.parent):
        print(f"wrote {path}")
    print(f"hand stage {leakage.conflict.candidates} candidates in "
          f"{leakage.conflict.seconds:.0f} s, {leakage.runs} ngspice runs in "
          f"{leakage.seconds:.0f} s, {time.monotonic() - started:.0f} s wall time")


def run_characterise_tile(arguments):
    from alybitsizer import atomic, libchar

    corners = _tile_corners(arguments.config, arguments.corner)
    words = ["characterise-tile", "--netlist", arguments.netlist]
    for corner in arguments.corner or ():
        words += ["--corner", corner]
    words += ["--out", arguments.out]
    started = time.monotonic()
    try:
        results = libchar.characterise_all(corners, arguments.netlist, arguments.work,
                                           _cores(arguments.jobs))
    except libchar.CharError as error:
        print(f"alybitsizer: {error}; {arguments.out} not written", file=sys.stderr)
        return EXIT_FAILED
    seconds = time.monotonic() - started
    out = Path(arguments.out)
    text = libchar.render(results, arguments.netlist, command_line(*words), seconds)
    for path in atomic.write_files({out.name: text}, out.parent):
        print(f"wrote {path}")
    for name, result in results.items():
        print(f"{name}: {result['runs']} runs, {result['cpu_seconds']:.0f} s of one core")


def run_liberty(arguments):
    from alybitsizer import atomic, liberty

    try:
        files = liberty.write_all(arguments.data, arguments.lef)
    except (liberty.LibertyError, OSError) as error:
        raise InputError(str(error)) from None
    for path in atomic.write_files(files, arguments.out):
        print(f"wrote {path}")


def _tile_corners(config, names):
    """Corners of the models configuration, which the Liberty views serve."""
    import tomllib

    from alybitsizer import batch

    try:
        entries = tomllib.loads(Path(config).read_text()).get("corner", [])
        corners = [batch.Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"])
                   for entry in entries]
    except FileNotFoundError:
        raise InputError(f"{config}: configuration not found") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise InputError(f"{config}: no corner list with name, process, temp and vdd "
                         f"({error})") from None
    if not corners:
        raise InputError(f"{config}: no corners")
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    missing = [name for name in names if name not in known]
    if missing:
        raise InputError(f"no corner {', '.join(missing)} in {config}; known: {', '.join(known)}")
    return [known[name] for name in names]


def run_liberty_check(arguments):
    from alybitsizer import libchar, libcheck, liberty

    corners = _tile_corners(arguments.config, arguments.corner)
    libs = {corner.name: str(Path(arguments.libs) / f"{liberty.CELL}_{corner.name}.lib")
            for corner in corners}
    try:
        rows = libcheck.listed_rows(arguments.pending)
        items = libcheck.run(corners, libs, arguments.netlist, arguments.work,
                             _cores(arguments.jobs), arguments.only or libcheck.PARTS)
    except (libcheck.CheckError, libchar.CharError, liberty.LibertyError) as error:
        print(f"alybitsizer: liberty check could not run: {error}", file=sys.stderr)
        return EXIT_FAILED
    for item in items:
        print(item.line(libcheck.is_listed(item, rows)))
    failed = [item for item in items if not item.passed]
    listed = [item for item in failed if libcheck.is_listed(item, rows)]
    print(f"liberty check: {len(items) - len(failed)} of {len(items)} items agree")
    status = 0
    if listed:
        print(f"liberty check: {len(listed)} items missed, each listed on {arguments.pending}")
    if len(failed) > len(listed):
        print(f"liberty check: {len(failed) - len(listed)} items off by more than their bound")
        status = EXIT_FAILED
    # A part or corner left out may hold the misses of a row
    whole = not arguments.only and not arguments.corner
    for row in libcheck.stale_rows(items, rows) if whole else ():
        print(f"liberty check: nothing fails under {libcheck.PREFIX}{row} of "
              f"{arguments.pending}; remove the row")
        status = EXIT_FAILED
    return status


def run_peer_size(arguments):
    from alybitsizer import atomic, fit, model, peer, sim
    from alybitsizer import spec as spec_file

    conditions = spec_file.load(arguments.spec)
    words = ["size", "--cell", arguments.cell, "--hand-count", arguments.hand_count,
             "--seed", arguments.seed]
    if arguments.spec:
        words += ["--spec", arguments.spec]
    words += ["--out", arguments.out]
    command = command_line(*words)

    started = time.monotonic()
    try:
        fits = fit.load(arguments.fits)
        result = peer.size(conditions, fits, arguments.hand_count, arguments.seed,
                           Path(arguments.work), command, _cores(arguments.jobs))
    except (fit.FitError, model.ModelError) as error:
        raise InputError(str(error)) from None
    except (peer.PeerError, sim.SimError) as error:
        print(f"alybitsizer: {error}; no sizes file written", file=sys.stderr)
        return EXIT_FAILED

    text = sim.render_sizes(result.devices, peer.header(result, command), sizes.PEER_CELL)
    out = Path(arguments.out)
    atomic.write_files({out.name: text}, out.parent)
    print(text, end="")
    print(f"wrote {arguments.out}  ({time.monotonic() - started:.0f} s wall time)")


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(
        prog="alybitsizer",
        description="Sizing and views of transmission-gate SRAM bitcells on SKY130.")
    commands = top.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check-sizes", help="check a sizes file")
    check.add_argument("file")
    check.set_defaults(run=run_check_sizes)

    views = commands.add_parser("schematic", help="write the xschem schematics and symbols of the cell and its tile")
    views.add_argument("--sizes", default=DEFAULT_SIZES)
    views.add_argument("--out", default=DEFAULT_VIEWS_DIR)
    views.set_defaults(run=run_schematic)

    spice = commands.add_parser("netlist", help="netlist a cell or tile schematic with xschem")
    spice.add_argument("--schematic", default=DEFAULT_SCHEMATIC)
    spice.add_argument("--out", default=DEFAULT_NETLIST_DIR)
    spice.set_defaults(run=run_netlist)

    layout = commands.add_parser("layout", help="draw the cell layout as GDS")
    layout.add_argument("--sizes", default=DEFAULT_SIZES)
    layout.add_argument("--out", default=DEFAULT_GDS_DIR)
    layout.add_argument("--lef", default=DEFAULT_LEF_DIR, help="folder of the arrays' LEF abstracts")
    layout.set_defaults(run=run_layout)

    conditions = commands.add_parser("spec", help="check the spec file and print its corners and rows")
    conditions.add_argument("--spec", help="spec file, the embedded default if not given")
    conditions.set_defaults(run=run_spec)

    bench_values = commands.add_parser("params", help="write the bench parameters of the spec file")
    bench_values.add_argument("--spec", help="spec file, the embedded default if not given")
    bench_values.add_argument("--out", required=True, help="folder of params.spice")
    bench_values.set_defaults(run=run_params)

    patterns = commands.add_parser("pattern", help="write the 8x8 tile's pattern bench")
    patterns.add_argument("--out", required=True, help="deck to write")
    patterns.set_defaults(run=run_pattern)

    model = commands.add_parser("verilog", help="write the 8x8 tile's behavioural Verilog model")
    model.add_argument("--out", required=True, help="model to write")
    model.add_argument("--data", help="characterised timing of the tile, in place of the five figures")
    model.add_argument("--read-rise", type=float, metavar="NS", help="R to DOUT delay, rising")
    model.add_argument("--read-fall", type=float, metavar="NS", help="R to DOUT delay, falling")
    model.add_argument("--setup", type=float, metavar="NS", help="DIN setup to W falling")
    model.add_argument("--hold", type=float, metavar="NS", help="DIN hold after W falling, may be negative")
    model.add_argument("--width", type=float, metavar="NS", help="least width of W asserted")
    model.set_defaults(run=run_verilog)

    agree = commands.add_parser("verilog-check", help="compare the Verilog model with pattern bench logs, bit by bit")
    agree.add_argument("--model", default=DEFAULT_MODEL)
    agree.add_argument("--work", default="build", help="folder of the temporary iverilog runs")
    agree.add_argument("logs", nargs="+", metavar="LOG", help="ngspice log of the pattern bench")
    agree.set_defaults(run=run_verilog_check)

    sheet = commands.add_parser("datasheet", help="write the datasheet of the cell and its tile, with its plots")
    labelled = {"nargs": 2, "action": "append", "metavar": ("PATH", "LABEL")}
    sheet.add_argument("--sizes", **labelled, help="sizes file of sram10t or sram6t and the run that wrote it")
    sheet.add_argument("--limits", **labelled, help="locked limits file, repeatable")
    sheet.add_argument("--config", **labelled, help="signoff configuration with the project's rows, repeatable")
    sheet.add_argument("--run", **labelled, dest="runs", help="signoff run folder, repeatable, the first taken first")
    sheet.add_argument("--liberty", **labelled, help="the tile's Liberty view sram10t_8x8_CORNER.lib, repeatable")
    sheet.add_argument("--netlist", nargs=2, required=True, metavar=("PATH", "LABEL"),
                       help="extracted netlist of sram10t for the waveform run")
    sheet.add_argument("--spec", help="spec file, the embedded default if not given")
    sheet.add_argument("--work", default="build/datasheet", help="folder of the waveform run")
    sheet.add_argument("--out", default="doc/datasheet.md", help="document; its plots go beside it in a folder of its stem")
    sheet.set_defaults(run=run_datasheet)

    sweep = commands.add_parser("characterise", help="DC sweeps of every flavour at every corner")
    sweep.add_argument("--flavour", action="append", help="one flavour, repeatable")
    sweep.add_argument("--corner", action="append", help="one corner by name, repeatable")
    sweep.add_argument("--jobs", type=int, default=None, help="parallel runs, the core count if not given")
    sweep.add_argument("--out", default=DEFAULT_CHARACTERISE_DIR)
    sweep.set_defaults(run=run_characterise)

    timing = commands.add_parser("characterise-tile",
                                 help="timing of the extracted 8x8 tile at the CI corners, in ngspice")
    timing.add_argument("--netlist", default="build/extracted/sram10t_8x8.spice",
                        help="the tile's netlist from signoff extract")
    timing.add_argument("--config", default=DEFAULT_MODELS, help="models configuration, for its corners")
    timing.add_argument("--corner", action="append", help="one corner by name, repeatable")
    timing.add_argument("--jobs", type=int, default=None, help="corners run side by side")
    timing.add_argument("--work", default="build/libchar")
    timing.add_argument("--out", default=DEFAULT_TIMING)
    timing.set_defaults(run=run_characterise_tile)

    views = commands.add_parser("liberty", help="write the 8x8 tile's Liberty views")
    views.add_argument("--data", default=DEFAULT_TIMING, help="characterised timing of the tile")
    views.add_argument("--lef", default="views/lef/sram10t_8x8.lef", help="the tile's LEF, for its area")
    views.add_argument("--out", required=True, help="folder of the .lib files")
    views.set_defaults(run=run_liberty)

    again = commands.add_parser("liberty-check",
                                help="simulate one arc of each kind of the tile's Liberty again")
    again.add_argument("--libs", default="build/liberty", help="folder of sram10t_8x8_CORNER.lib")
    again.add_argument("--netlist", default="build/extracted/sram10t_8x8.spice",
                       help="the tile's netlist from signoff extract")
    again.add_argument("--config", default=DEFAULT_MODELS, help="models configuration, for its corners")
    again.add_argument("--corner", action="append", help="one corner by name, repeatable")
    again.add_argument("--jobs", type=int, default=None, help="runs side by side")
    again.add_argument("--only", action="append", choices=("read", "constraints", "static"),
                       help="one part of the check, repeatable")
    again.add_argument("--pending", default="signoff/pending",
                       help="open items, whose alybitsizer:liberty_check: rows list misses")
    again.add_argument("--work", default="build/libcheck")
    again.set_defaults(run=run_liberty_check)

    fits = commands.add_parser("fit", help="fit the sweeps and write the fits file")
    fits.add_argument("--in", dest="input", default=DEFAULT_CHARACTERISE_DIR)
    fits.add_argument("--out", default=DEFAULT_FITS)
    fits.add_argument("--doc", default=DEFAULT_FITS_DOC)
    fits.set_defaults(run=run_fit)

    table = commands.add_parser("predict", help="hand figures beside ngspice and the last signoff run")
    table.add_argument("--sizes", default=DEFAULT_SIZES)
    table.add_argument("--spec", help="spec file, the embedded default if not given")
    table.add_argument("--fits", default=DEFAULT_FITS)
    table.add_argument("--config", default=DEFAULT_CONFIG, help="signoff configuration that lists the benches")
    table.add_argument("--values", default=DEFAULT_VALUES, help="spec/values.csv of a signoff run")
    table.add_argument("--work", default="build/predict")
    table.add_argument("--jobs", type=int, default=None, help="parallel runs, the core count if not given")
    table.set_defaults(run=run_predict)

    search = commands.add_parser("size", help="size the cell, hand model first, then ngspice")
    search.add_argument("--cell", choices=tuple(SIZE_DEFAULTS), default=sizes.CELL)
    search.add_argument("--spec", help="spec file, the embedded default if not given")
    search.add_argument("--fits", default=DEFAULT_FITS)
    search.add_argument("--config", help="signoff configuration that lists the benches (sram10t only)")
    search.add_argument("--start", help="a sizes file to add to the first stage's candidates (sram10t only)")
    search.add_argument("--hand-count", type=int, help="candidates of the hand stage")
    search.add_argument("--population", type=int, help="candidates per generation in ngspice (sram10t only)")
    search.add_argument("--generations", type=int, help="generations after the first in ngspice (sram10t only)")
    search.add_argument("--seed", type=int, default=1)
    search.add_argument("--compare", help="also run the black-box search and write its comparison here (sram10t only)")
    search.add_argument("--out", help="sizes file, design/CELL.sizes.yaml if not given")
    search.add_argument("--work", help="folder of the ngspice runs")
    search.add_argument("--jobs", type=int, default=None, help="parallel runs, the core count if not given")
    search.set_defaults(run=run_size)

    leakage = commands.add_parser(
        "study-leakage", help="hot hold leakage: hand stage with the row binding, and three attempts in ngspice")
    leakage.add_argument("--sizes", default=DEFAULT_SIZES, help="sizes file that the attempts derive from")
    leakage.add_argument("--spec", help="spec file, the embedded default if not given")
    leakage.add_argument("--fits", default=DEFAULT_FITS)
    leakage.add_argument("--config", default=DEFAULT_CONFIG, help="signoff configuration that lists the benches")
    leakage.add_argument("--hand-count", type=int, default=8000, help="candidates of the hand stage")
    leakage.add_argument("--seed", type=int, default=1)
    leakage.add_argument("--out", required=True, help="markdown file of the study")
    leakage.add_argument("--section", type=int, help="append the study to the existing --out document as this section")
    leakage.add_argument("--work", default="build/study_leakage", help="folder of the runs")
    leakage.add_argument("--jobs", type=int, default=None, help="parallel runs, the core count if not given")
    leakage.set_defaults(run=run_study_leakage)

    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (sizes.SizesError, spec.SpecError, InputError) as error:
        print(f"alybitsizer: {error}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except netlist.NetlistError as error:
        print(f"alybitsizer: {error}", file=sys.stderr)
        return EXIT_FAILED
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
