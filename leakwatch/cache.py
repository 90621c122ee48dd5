from __future__ import annotations

import functools
import hashlib
import json
import re
import shutil
import subprocess
import sys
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
    """The files' contents in the order given, not where they lie: a copy of the kit elsewhere
    has the same digest, and a changed parameter anywhere in it another."""
    digest = hashlib.sha256()
    for path in paths:
        digest.update(hashlib.sha256(path.read_bytes()).digest())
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

def _checked(entry, key: str) -> dict:
    if not isinstance(entry, dict) or set(entry) != set(ENTRY_KEYS) or entry["key"] != key:
        raise ValueError("not an entry of this key")
    if entry["state_line"] is None and not entry["errors"]:
        raise ValueError("neither a result nor an error")
    for part in ("state_line", "op", "tight"):
        fields = entry[part]
        if fields is not None and (not isinstance(fields, dict) or
                                   not all(isinstance(v, (int, float, str)) for v in fields.values())):
            raise ValueError(f"its {part} is not a set of fields")
    return entry


class Cache:
    """One JSON entry per (cell, section, corner, state) block under its folder. With `read`
    False no entry is read, and each block run writes a fresh one."""

    def __init__(self, folder: Path, read: bool = True):
        self.folder = Path(folder)
        self.read = read

    def path(self, key: str) -> Path:
        return self.folder / f"{key}.json"

    def get(self, key: str) -> dict | None:
        """The entry of `key`, or None. An entry that does not parse is a miss: a note names it,
        and the block that runs again replaces it."""
        path = self.path(key)
        if not self.read or not path.exists():
            return None
        try:
            return _checked(json.loads(path.read_text()), key)
        except (OSError, ValueError) as exc:
            print(f"note: cache entry {path} does not parse ({exc}); its block runs again", file=sys.stderr,
                  flush=True)
            return None

    def put(self, entry: dict) -> None:
        if set(entry) != set(ENTRY_KEYS):
            raise ValueError(f"cache entry with keys {sorted(entry)}")
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.path(entry["key"])
        tmp = path.with_suffix(".tmp")
        tmp.write_text(json.dumps(entry, sort_keys=True))
        tmp.replace(path)
