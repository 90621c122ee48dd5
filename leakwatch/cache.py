from __future__ import annotations

import functools
import hashlib
import json
import re
import shutil
import subprocess
from pathlib import Path

from .errors import CouldNotRun, InputError

ENTRY_KEYS = ("key", "cell", "corner", "state", "hold", "state_line", "errors", "op", "tight", "note")
_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.I)


# ---------------------------------------------------------------- what a run reads

def included_files(top: Path) -> list[Path]:
    """The file and each file it includes (.include, .inc, or .lib with a file and a section),
    recursively, every section's includes counted."""
    seen: list[Path] = []
    stack = [Path(top)]
    while stack:
        path = stack.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise InputError(f"missing model file {path}")
        seen.append(path)
        for line in path.read_text(errors="replace").splitlines():
            m = _INCLUDE.match(line)
            if not m:
                continue
            words = m.group(2).split()
            if m.group(1).lower() == "lib" and len(words) < 2:
                continue                                   # a section's own header
            stack.append((path.parent / words[0].strip("\"'")).resolve())
    return seen


def files_digest(paths: list[Path]) -> str:
    digest = hashlib.sha256()
    for path in sorted(paths):
        digest.update(str(path).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


@functools.cache
def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise CouldNotRun("ngspice is not on PATH")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True, check=False).stdout
    lines = [ln.strip() for ln in out.splitlines() if "ngspice" in ln.lower()]
    if not lines:
        raise CouldNotRun("ngspice -v printed no version")
    return "\n".join(lines)


def block_key(deck: str, netlist: Path, spinit: Path, models_digest: str, options: str,
              measurement: str) -> str:
    """SHA-256 of one block's deck (the session's preamble with this block alone), the files it
    reads, the options, the ngspice version and the measurement code's digest."""
    digest = hashlib.sha256()
    for part in (deck, netlist.read_text(), spinit.read_text(), models_digest, options, ngspice_version(),
                 measurement):
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()


# ---------------------------------------------------------------- entries

class Cache:
    """One JSON entry per (cell, section, corner, state) block under its folder."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)

    def path(self, key: str) -> Path:
        return self.folder / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
        except (OSError, ValueError) as exc:
            raise InputError(f"garbled cache entry {path}: {exc}") from None
        if not isinstance(entry, dict) or set(entry) != set(ENTRY_KEYS) or entry["key"] != key:
            raise InputError(f"garbled cache entry {path}: not an entry of this key")
        if entry["state_line"] is None and not entry["errors"]:
            raise InputError(f"garbled cache entry {path}: neither a result nor an error")
        for part in ("state_line", "op", "tight"):
            fields = entry[part]
            if fields is not None and (not isinstance(fields, dict) or
                                       not all(isinstance(v, (int, float, str)) for v in fields.values())):
                raise InputError(f"garbled cache entry {path}: its {part}")
        return entry

    def put(self, entry: dict) -> None:
        if set(entry) != set(ENTRY_KEYS):
            raise ValueError(f"cache entry with keys {sorted(entry)}")
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.path(entry["key"])
        tmp = path.with_suffix(".tmp")
        tmp.write_text(json.dumps(entry, sort_keys=True))
        tmp.replace(path)
