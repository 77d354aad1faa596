# ---------------------------------------------------------------------------
# kit.py  Process kit folder under PDK_ROOT
# ---------------------------------------------------------------------------

import os
from pathlib import Path

DEFAULT = "sky130A"


class KitError(RuntimeError):
    pass


def name():
    return os.environ.get("PDK") or DEFAULT


def folder():
    """$PDK_ROOT/$PDK, with sky130A when PDK is unset."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the process kit cannot be found")
    path = Path(root) / name()
    if not path.is_dir():
        raise KitError(f"{path}: kit folder not found (PDK={name()}, PDK_ROOT={root})")
    return path
