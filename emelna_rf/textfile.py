# Whole-file text input

import math
from pathlib import Path

from .errors import RfReadError


def read_complete_text(path, what):
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise RfReadError(f"cannot read {what} {path}: {error.strerror}") from None

    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise RfReadError(f"{what} {path} holds a non-ASCII byte at offset {error.start}") from None

    if not text.strip():
        raise RfReadError(f"{what} {path} is empty")

    # ngspice ends every line, so a missing final newline means the file was cut short
    if not text.endswith("\n"):
        raise RfReadError(f"{what} {path} ends inside a line and looks truncated")

    return text


def read_numbers(line, columns, where):
    fields = line.split()
    if len(fields) != columns:
        raise RfReadError(f"{where}: {len(fields)} columns where {columns} are needed")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise RfReadError(f"{where}: not a number in {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise RfReadError(f"{where}: NaN or infinity in {line.strip()!r}")
    return values
