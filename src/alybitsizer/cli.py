# ---------------------------------------------------------------------------
# cli.py  Command line of alybitsizer
# ---------------------------------------------------------------------------

import argparse
import shlex
import sys
from pathlib import Path

from alybitsizer import netlist, schematic, sizes, spec

DEFAULT_SIZES = "design/sram10t.sizes.yaml"
DEFAULT_VIEWS = "views/xschem"
DEFAULT_SCHEMATIC = "views/xschem/sram10t.sch"
DEFAULT_NETLIST_DIR = "build/netlist"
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


# ---------------------------------------------------------------------------
# Layout subcommand
# ---------------------------------------------------------------------------

def run_layout(arguments):
    # Imported here so that the other subcommands work without klayout.
    try:
        from alybitsizer.layout import generate
    except ModuleNotFoundError as error:
        if error.name not in ("alybitsizer.layout", "alybitsizer.layout.generate"):
            raise
        print("alybitsizer: layout: the generator alybitsizer.layout.generate "
              "is not available yet", file=sys.stderr)
        return EXIT_FAILED

    result = generate.main(arguments.sizes, arguments.out)
    return 0 if result is None else result


# ---------------------------------------------------------------------------
# Characterisation and fits
# ---------------------------------------------------------------------------

DEFAULT_CHARACTERISE_DIR = "build/characterise"
DEFAULT_FITS = "design/fits.json"
DEFAULT_FITS_DOC = "doc/fits.md"


def _pick(names, wanted, kind):
    unknown = [name for name in wanted or () if name not in names]
    if unknown:
        raise InputError(f"{', '.join(unknown)}: no such {kind} in the spec file, "
                         f"expected one of {', '.join(names)}")
    return [name for name in names if not wanted or name in wanted]


def run_characterise(arguments):
    import time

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

    views = commands.add_parser("schematic", help="write the xschem schematic and symbol")
    views.add_argument("--sizes", default=DEFAULT_SIZES)
    views.add_argument("--out", default=DEFAULT_VIEWS)
    views.set_defaults(run=run_schematic)

    spice = commands.add_parser("netlist", help="netlist the schematic with xschem")
    spice.add_argument("--schematic", default=DEFAULT_SCHEMATIC)
    spice.add_argument("--out", default=DEFAULT_NETLIST_DIR)
    spice.set_defaults(run=run_netlist)

    layout = commands.add_parser("layout", help="draw the cell layout as GDS")
    layout.add_argument("--sizes", default=DEFAULT_SIZES)
    layout.add_argument("--out", default=DEFAULT_GDS_DIR)
    layout.set_defaults(run=run_layout)

    conditions = commands.add_parser("spec", help="check the spec file and print its corners and rows")
    conditions.add_argument("--spec", help="spec file, the embedded default if not given")
    conditions.set_defaults(run=run_spec)

    sweep = commands.add_parser("characterise", help="DC sweeps of every flavour at every corner")
    sweep.add_argument("--flavour", action="append", help="one flavour, repeatable")
    sweep.add_argument("--corner", action="append", help="one corner by name, repeatable")
    sweep.add_argument("--jobs", type=int, default=None, help="parallel runs, the core count if not given")
    sweep.add_argument("--out", default=DEFAULT_CHARACTERISE_DIR)
    sweep.set_defaults(run=run_characterise)

    fits = commands.add_parser("fit", help="fit the sweeps and write the fits file")
    fits.add_argument("--in", dest="input", default=DEFAULT_CHARACTERISE_DIR)
    fits.add_argument("--out", default=DEFAULT_FITS)
    fits.add_argument("--doc", default=DEFAULT_FITS_DOC)
    fits.set_defaults(run=run_fit)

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
