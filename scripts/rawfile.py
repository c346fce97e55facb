"""Reader for ngspice raw files (binary and ASCII), as written by `write` in a .control block.

A raw file holds one or more plots. Each plot has a header (Title, Plotname, Flags, No. Variables,
No. Points, Variables) and then its values, either after "Binary:" as little-endian doubles, point by
point (two doubles per variable for complex plots), or after "Values:" as text.

Anything that does not parse raises RawError with a message that says what is wrong; nothing is guessed.
"""
from __future__ import annotations

import os
import struct


class RawError(Exception):
    """A raw file that is missing, empty, garbled, or lacks a requested signal."""


class Plot:
    def __init__(self, name: str, names: list[str], columns: list[list[complex | float]], is_complex: bool):
        self.name = name
        self.names = names
        self.columns = columns
        self.is_complex = is_complex

    def signal(self, name: str) -> list:
        key = name.lower()
        for n, col in zip(self.names, self.columns):
            if n.lower() == key:
                return col
        raise RawError(f"signal '{name}' is not in plot '{self.name}' (it has: {', '.join(self.names)})")


def _read_header(data: bytes, pos: int):
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError("raw file ends inside a header")
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0], pos
        if line.startswith("Variables:"):
            nvars = fields.get("no. variables")
            if nvars is None:
                raise RawError("raw file lists variables before their count")
            for _ in range(nvars):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError("raw file ends inside the variable list")
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3:
                    raise RawError(f"garbled variable line: {' '.join(parts)!r}")
                names.append(parts[1])
            continue
        if ":" not in line:
            raise RawError(f"garbled header line: {line[:60]!r}")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        value = value.strip()
        if key in ("no. variables", "no. points"):
            try:
                fields[key] = int(value)
            except ValueError as exc:
                raise RawError(f"garbled header line: {line[:60]!r}") from exc
        else:
            fields[key] = value


def read_raw(path: str) -> list[Plot]:
    """Every plot of the raw file at `path`."""
    if not os.path.isfile(path):
        raise RawError(f"raw file {path} is missing")
    with open(path, "rb") as fh:
        data = fh.read()
    if not data.strip():
        raise RawError(f"raw file {path} is empty")
    plots = []
    pos = 0
    while pos < len(data) and data[pos:].strip():
        fields, names, kind, pos = _read_header(data, pos)
        for key in ("no. variables", "no. points", "flags"):
            if key not in fields:
                raise RawError(f"raw file {path}: header lacks '{key}'")
        nvars, npts = fields["no. variables"], fields["no. points"]
        if len(names) != nvars or nvars == 0:
            raise RawError(f"raw file {path}: {len(names)} variable names for {nvars} variables")
        is_complex = "complex" in fields["flags"].lower()
        columns: list[list] = [[] for _ in range(nvars)]
        if kind == "Binary":
            width = 16 if is_complex else 8
            need = nvars * npts * width
            if len(data) - pos < need:
                raise RawError(f"raw file {path}: binary data is short ({len(data) - pos} of {need} bytes)")
            vals = struct.unpack_from("<%dd" % (need // 8), data, pos)
            pos += need
            step = 2 if is_complex else 1
            k = 0
            for _ in range(npts):
                for v in range(nvars):
                    columns[v].append(complex(vals[k], vals[k + 1]) if is_complex else vals[k])
                    k += step
        else:
            text_lines = data[pos:].decode("latin-1").split("\n")
            li = 0
            for p in range(npts):
                for v in range(nvars):
                    while li < len(text_lines) and not text_lines[li].strip():
                        li += 1
                    if li >= len(text_lines):
                        raise RawError(f"raw file {path}: ASCII data ends at point {p}")
                    parts = text_lines[li].split()
                    li += 1
                    token = parts[-1] if parts else ""
                    if v == 0 and len(parts) != 2:
                        raise RawError(f"raw file {path}: garbled value line {text_lines[li - 1]!r}")
                    try:
                        if is_complex:
                            re_s, im_s = token.split(",")
                            columns[v].append(complex(float(re_s), float(im_s)))
                        else:
                            columns[v].append(float(token))
                    except ValueError as exc:
                        raise RawError(f"raw file {path}: garbled value {token!r}") from exc
            pos = len(data) - len("\n".join(text_lines[li:]).encode("latin-1"))
        plots.append(Plot(fields.get("plotname", ""), names, columns, is_complex))
    if not plots:
        raise RawError(f"raw file {path} holds no plot")
    return plots
