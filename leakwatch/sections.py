from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from . import cache
from .errors import InputError

_INCLUDE = re.compile(r"^(\s*\.(?:include|inc)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)
_LIB_FILE = re.compile(r"^(\s*\.lib\s+)(\"[^\"]+\"|'[^']+'|\S+)(\s+\S+.*)$", re.I)


def section_block(library: Path, section: str) -> str:
    """The `.lib <section>` ... `.endl <section>` block of a model library, as it stands."""
    if not library.is_file():
        raise InputError(f"missing model library {library}")
    text = library.read_text(errors="replace")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$.*?^\.endl\s+{re.escape(section)}\s*$", text, re.M | re.S | re.I)
    if not m:
        raise InputError(f"{library.name} has no section {section}")
    return m.group(0) + "\n"


def _absolute(block: str, folder: Path) -> str:
    """The block with each file it names made absolute, relative to the library's folder."""
    out = []
    for line in block.splitlines():
        for pattern in (_INCLUDE, _LIB_FILE):
            m = pattern.match(line)
            if m:
                name = m.group(2).strip("\"'")
                line = f'{m.group(1)}"{(folder / name).resolve()}"{m.group(3)}'
                break
        out.append(line)
    return "\n".join(out) + "\n"


def section_files(library: Path, section: str) -> list[Path]:
    """Every file that the section reads, recursively, in the order the block names them."""
    found: list[Path] = []
    for line in section_block(library, section).splitlines():
        for pattern in (_INCLUDE, _LIB_FILE):
            m = pattern.match(line)
            if m:
                for path in cache.included_files((library.parent / m.group(2).strip("\"'")).resolve()):
                    if path not in found:
                        found.append(path)
                break
    return found


def section_digest(library: Path, section: str) -> str:
    """SHA-256 of the section's block and of every file it reads, by content: a copy of the kit
    elsewhere has the same digest, and a parameter changed in any of its files another."""
    digest = hashlib.sha256(section_block(library, section).encode())
    digest.update(cache.files_digest(section_files(library, section)).encode())
    return digest.hexdigest()


def section_copy(library: Path, section: str, build: Path) -> Path:
    """build/models/<12 hex of the library's SHA-256>/<section>.lib.spice: the section's block
    alone with absolute paths, which ngspice loads in a small share of the whole library's
    time. Written once, by a temporary name and a rename, so runs that share a build folder
    never read half a file."""
    source = hashlib.sha256(library.read_bytes()).hexdigest()[:12]
    path = build.resolve() / "models" / source / f"{section}.lib.spice"
    text = _absolute(section_block(library, section), library.parent.resolve())
    if path.exists() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
