"""Results cache keyed by everything that decides a run's figures."""

import functools
import hashlib
import json
import re
from pathlib import Path

from .. import kit
from ..files import write_text

PACKAGE = Path(__file__).resolve().parent.parent


@functools.lru_cache(maxsize=None)
def _file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def source_digest(folders=("measure", "decks", "check"), package=None):
    """Hash of the measurement code, the checks' extractors and the deck templates, so that a change misses the cache.
    `package` is the unsure folder of a checkout, this one by default; a folder missing from it fails."""
    package = Path(package or PACKAGE)
    digest = hashlib.sha256()
    for folder in folders:
        if not (package / folder).is_dir():
            raise FileNotFoundError(f"{package / folder}: no such folder")
        for path in sorted((package / folder).rglob("*")):
            if path.is_file() and path.suffix in (".py", ".sp"):
                digest.update(str(path.relative_to(package)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()


# Taken when the package is imported, so that results are keyed by the code that this process
# and the workers forked from it run, even when the files change during a long campaign.
IMPORTED_SOURCE = source_digest()


BUILD_TOKEN = "<build>"


def portable(deck, build):
    """The deck with the build folder at the start of a path written as a fixed token."""
    return re.sub(rf"(?<![^\s\"'=]){re.escape(str(build))}(?=/)", BUILD_TOKEN, deck)


def key(job, version, limit, inputs, source, build=None):
    """SHA-256 of the rendered deck with the point's parameters, the input files, ngspice and the code.

    The deck names the prepared netlists by their path under the build folder, and that folder is
    replaced by a token so that a copied build folder still reads its cache. The netlists' content
    is keyed through `inputs`."""
    parts = {
        "deck": portable(job.deck, build or kit.BUILD),
        "params": sorted(job.params),
        "probes": list(job.probes),
        "tstop": job.tstop,
        "tmax": job.tmax,
        "extract": job.extract,
        "arguments": job.arguments,
        "inputs": [_file_digest(path) for path in inputs],
        "ngspice": version,
        "limit": limit,
        "source": source,
    }
    return hashlib.sha256(json.dumps(parts, sort_keys=True, default=str).encode()).hexdigest()


class Garbled(Exception):
    """A cache entry that does not parse, does not hold exactly one result or lacks a figure."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = path


def _entry(path, text):
    try:
        value = json.loads(text)
    except ValueError as error:
        raise Garbled(path, f"does not parse ({error})") from None
    if isinstance(value, dict) and len(value) == 1:
        if isinstance(value.get("figures"), dict) or isinstance(value.get("failure"), str):
            return value
    held = ", ".join(f"{name} as {type(item).__name__}" for name, item in sorted(value.items())) \
        if isinstance(value, dict) else type(value).__name__
    raise Garbled(path, f"holds {held or 'nothing'}, not figures as dict or failure as str alone")


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def _path(self, digest):
        return self.folder / digest[:2] / f"{digest}.json"

    def get(self, digest, check=None):
        """The stored result, or None on a miss. Raises Garbled for an entry that can't be used, which
        includes figures that `check` gives a reason against."""
        path = self._path(digest)
        try:
            text = path.read_bytes()
        except (FileNotFoundError, NotADirectoryError):
            return None
        value = _entry(path, text)
        reason = check(value["figures"]) if check and "figures" in value else None
        if reason:
            raise Garbled(path, reason)
        return value

    def discard(self, digest):
        self._path(digest).unlink(missing_ok=True)

    def put(self, digest, value):
        path = self._path(digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        # The temporary name ends in the writer's pid, which remove_partial looks for.
        write_text(path, json.dumps(value, sort_keys=True))

    def remove_partial(self, pids):
        """Removes the temporary files of entries that the given processes had not finished."""
        endings = tuple(f".{pid}.tmp" for pid in pids)
        if not endings or not self.folder.is_dir():
            return
        for path in self.folder.glob("*/.*.tmp"):
            if path.name.endswith(endings):
                path.unlink(missing_ok=True)
