# ---------------------------------------------------------------------------
# retention.py  Data retention voltage from a supply sweep
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from alybitsizer import snm

USAGE = "usage: python -m alybitsizer.retention NAME [PREFIX]"


class RetentionError(ValueError):
    pass


def butterflies(folder, prefix="retention"):
    """(supply, Result) for each index from 0 until the first missing pair."""
    found = []
    index = 0
    while True:
        forward = Path(folder) / f"{prefix}_{index}_forward.txt"
        backward = Path(folder) / f"{prefix}_{index}_backward.txt"
        if not forward.exists() and not backward.exists():
            break
        try:
            curve_forward = snm.read_wrdata(forward)
            curve_backward = snm.read_wrdata(backward)
            result = snm.snm(curve_forward, curve_backward)
        except snm.SnmError as error:
            raise RetentionError(f"supply step {index}: {error}") from None
        # A sweep can stop one step short of its supply, which lies on the 10 mV grid
        supply = round(float(max(curve_forward[0][-1], curve_backward[0][-1])), 2)
        found.append((supply, result))
        index += 1
    if not found:
        raise RetentionError(f"no {prefix}_0_forward.txt in {folder}")
    return found


def retention(steps):
    """Lowest supply with two lobes, and the first supply below it with one."""
    ordered = sorted(steps, key=lambda step: -step[0])
    if ordered[0][1].monostable:
        raise RetentionError(f"the butterfly at {ordered[0][0]:.3f} V has one lobe, "
                             "so the sweep never shows two")
    for (upper, _), (lower, result) in zip(ordered, ordered[1:]):
        if result.monostable:
            return upper, lower
    raise RetentionError(f"the butterfly still has two lobes at {ordered[-1][0]:.3f} V, "
                         "so the sweep never collapses")


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) not in (1, 2) or not args[0].isidentifier():
        print(USAGE, file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        lowest, collapse = retention(butterflies(folder, *args[1:]))
    except (RetentionError, snm.SnmError) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    print(f"* first butterfly with one lobe at {collapse * 1e3:.1f} mV")
    print(f"{args[0]} = {lowest * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
