"""Results cache keyed by everything that decides a run's figures."""

import functools
import hashlib
import json
import os
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent


@functools.lru_cache(maxsize=None)
def _file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def source_digest(folders=("measure", "decks", "check")):
    """Hash of the measurement code, the checks' extractors and the deck templates, so that a change misses the cache."""
    digest = hashlib.sha256()
    for folder in folders:
        for path in sorted((PACKAGE / folder).rglob("*")):
            if path.is_file() and path.suffix in (".py", ".sp"):
                digest.update(str(path.relative_to(PACKAGE)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()


# Taken when the package is imported, so that results are keyed by the code that this process
# and the workers forked from it run, even when the files change during a long campaign.
IMPORTED_SOURCE = source_digest()


def key(job, version, limit, inputs, source):
    """SHA-256 of the rendered deck with the point's parameters, the input files, ngspice and the code."""
    parts = {
        "deck": job.deck,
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


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def _path(self, digest):
        return self.folder / digest[:2] / f"{digest}.json"

    def get(self, digest):
        path = self._path(digest)
        if not path.is_file():
            return None
        return json.loads(path.read_text())

    def put(self, digest, value):
        path = self._path(digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
        temporary.write_text(json.dumps(value, sort_keys=True))
        temporary.replace(path)
