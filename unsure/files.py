"""Files that the commands write whole."""

import contextlib
import os
import uuid
from pathlib import Path


@contextlib.contextmanager
def replacing(path, binary=False, newline=None):
    """A stream whose file replaces `path` once the block ends without error.

    Two commands can write the same build folder at once, so each writer takes a temporary name of its
    own beside `path` and renames it into place. A reader sees the earlier file or the whole new one."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{uuid.uuid4().hex}.{os.getpid()}.tmp")
    try:
        with open(temporary, "xb" if binary else "x", newline=None if binary else newline) as stream:
            yield stream
            stream.flush()
            os.fsync(stream.fileno())
        temporary.replace(path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def write_text(path, text):
    with replacing(path) as stream:
        stream.write(text)
    return Path(path)
