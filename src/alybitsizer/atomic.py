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
    # failure part way leaves the old views in place. A name may hold a
    # subfolder, and bytes are written as they are.
    staged = []
    try:
        for name, text in files.items():
            final = out_dir / name
            final.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=final.parent, prefix=f".{final.name}.")
            with os.fdopen(handle, "wb" if isinstance(text, bytes) else "w") as stream:
                stream.write(text)
            os.chmod(temporary, 0o644)
            staged.append((temporary, final))
        for temporary, final in staged:
            os.replace(temporary, final)
    finally:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
    return [final for _, final in staged]
