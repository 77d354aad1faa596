# ---------------------------------------------------------------------------
# generate.py  Layout of the bitcell from the sizes file
# ---------------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

from .. import sizes as sizes_module
from . import sram10t


def write_gds(devices, path):
    layout, plan = sram10t.build(devices)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return plan


def main(sizes_path, out_dir):
    sizes = sizes_module.load(sizes_path)
    plan = write_gds(sizes.devices, Path(out_dir) / "sram10t.gds")
    print(f"sram10t  {plan.width:.2f} x {plan.height:.2f} um  = {plan.area:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
