# ------------------------------------------------------------------
#  files.py : writing generated views whole or not at all
# ------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


def write_text(path, text):
    """Writes through a temporary file, so a failed write leaves nothing."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)

        # Widen the mode to the umask's, because mkstemp makes the file private
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(scratch, 0o666 & ~mask)
        os.replace(scratch, path)
    except BaseException:
        Path(scratch).unlink(missing_ok=True)
        raise
