"""Atomic file writes: a reader (or a crash) never sees a half-written view."""
import os
import tempfile
from pathlib import Path


def write_atomic(path, data, writer=None):
    """Write text/bytes (or call writer(tmp_path)) to a temp file beside `path`, then rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, suffix=path.suffix + ".tmp")
    os.close(fd)
    try:
        if writer:
            writer(tmp)
        elif isinstance(data, bytes):
            Path(tmp).write_bytes(data)
        else:
            Path(tmp).write_text(data)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path


def write_if_changed(path, text):
    """write_atomic, unless `path` already holds exactly `text`: then the file (and its mtime,
    which make's dependents look at) is left alone. Returns True when it wrote."""
    path = Path(path)
    try:
        if path.read_text() == text:
            return False
    except (FileNotFoundError, UnicodeDecodeError, IsADirectoryError):
        pass
    write_atomic(path, text)
    return True
