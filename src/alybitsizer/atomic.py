# ---------------------------------------------------------------------------
# atomic.py  All-or-nothing writing of generated files
# ---------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


def write_files(files, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    # Every file is staged beside its target before the first rename, so a
    # failure part way leaves the old views in place.
    staged = []
    try:
        for name, text in files.items():
            handle, temporary = tempfile.mkstemp(dir=out_dir, prefix=f".{name}.")
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.chmod(temporary, 0o644)
            staged.append((temporary, out_dir / name))
        for temporary, final in staged:
            os.replace(temporary, final)
    finally:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
    return [final for _, final in staged]
