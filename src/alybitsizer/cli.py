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
