# Results cache

import hashlib
import os
import subprocess
from functools import lru_cache
from pathlib import Path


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
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"included file {path} is missing")
    stat = path.stat()
    return _digest(str(path), stat.st_size, stat.st_mtime_ns)


@lru_cache(maxsize=None)
def _digest(path, size, mtime):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def section_key(common, section, included):
    """SHA-256 of a section, the deck around it, every included file and the ngspice version."""
    digest = hashlib.sha256()
    for part in (ngspice_version(), common, section):
        digest.update(part.encode())
        digest.update(b"\0")
    for path in sorted(str(p) for p in included):
        digest.update(file_digest(path).encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.csv"

    def get(self, key, rows, width):
        """Rows stored under the key, or None; a short or damaged entry is no hit."""
        path = self.path(key)
        if not path.is_file():
            return None
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        if len(lines) != rows or not all(_complete(line, width) for line in lines):
            return None
        return lines

    def put(self, key, lines):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".tmp{os.getpid()}")
        temporary.write_text("".join(line + "\n" for line in lines))
        os.replace(temporary, path)


def _complete(line, width):
    fields = line.split(",")
    if len(fields) != width:
        return False
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True
