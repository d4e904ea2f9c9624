# Results cache

import hashlib
import math
import os
import subprocess
from functools import lru_cache
from pathlib import Path

from .decks import ROW_END


class CacheError(Exception):
    pass


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    except FileNotFoundError as error:
        raise CacheError("ngspice is not on PATH") from error
    for line in text.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise CacheError(f"cannot read the ngspice version from: {text[:200]!r}")


def file_digest(path):
    """SHA-256 of a file's content, read afresh, because a copy can keep its size and time."""
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"included file {path} is missing")
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def section_key(common, section, included, digests=None):
    """SHA-256 of a section, the deck around it, every included file and the ngspice version.

    digests: the included files' digests, where the caller has them already.
    """
    digest = hashlib.sha256()
    for part in (ngspice_version(), common, section):
        digest.update(part.encode())
        digest.update(b"\0")
    for value in sorted(digests if digests is not None else (file_digest(p) for p in included)):
        digest.update(value.encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.csv"

    def get(self, key, rows, width):
        """Rows stored under the key, or None; a short or damaged entry is no hit.

        width: values per row. A stored row holds its index, the values and the end marker.
        """
        path = self.path(key)
        if not path.is_file():
            return None
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        if len(lines) != rows or not all(_complete(line, width, index) for index, line in enumerate(lines)):
            return None
        return lines

    def put(self, key, lines):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".tmp{os.getpid()}")
        temporary.write_text("".join(line + "\n" for line in lines))
        os.replace(temporary, path)


def _complete(line, width, index):
    fields = line.split(",")
    if len(fields) != width + 2 or fields[-1] != ROW_END:
        return False
    try:
        values = [float(field) for field in fields[:-1]]
    except ValueError:
        return False
    return values[0] == index and all(math.isfinite(value) for value in values)
