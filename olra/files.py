"""Atomic writes: a temporary file in the same folder, renamed at the end, so a failure leaves
no partial file behind as if it were whole."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

from .errors import OlraError


def write_atomic(path: Path, text: str, what: str = "file") -> Path:
    path = Path(path)
    tmp = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.",
                                         suffix=".tmp", delete=False) as fh:
            tmp = Path(fh.name)
            fh.write(text)
            fh.flush()
            os.fsync(fh.fileno())
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except OSError as err:
        if tmp is not None:
            tmp.unlink(missing_ok=True)
        raise OlraError(f"cannot write {what} {path}: {err}") from None
    return path
