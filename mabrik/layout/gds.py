# ----------------------------------------------------------------------------
# gds.py   GDSII stream writer
# ----------------------------------------------------------------------------

from __future__ import annotations

import struct
from pathlib import Path

from mabrik.layout.geometry import Cell

# record types, with their data type in the low byte
HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB = 0x0002, 0x0102, 0x0206, 0x0305, 0x0400
BGNSTR, STRNAME, ENDSTR = 0x0502, 0x0606, 0x0700
BOUNDARY, SREF, TEXT, ENDEL = 0x0800, 0x0A00, 0x0C00, 0x1100
LAYER, DATATYPE, TEXTTYPE, PRESENTATION = 0x0D02, 0x0E02, 0x1602, 0x1701
XY, SNAME, STRING, STRANS, ANGLE = 0x1003, 0x1206, 0x1906, 0x1A01, 0x1C05

# Timestamps are fixed at the Unix epoch so that every rebuild is identical.
EPOCH = (1970, 1, 1, 0, 0, 0)

STRANS_FOR = {"R0": (0, 0.0), "MX": (0x8000, 0.0), "MY": (0x8000, 180.0), "R180": (0, 180.0)}


def real8(value: float) -> bytes:
    """GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = round(value * (1 << 56))
    if mantissa >= 1 << 56:
        mantissa >>= 4
        exponent += 1
    return bytes([sign | exponent]) + mantissa.to_bytes(7, "big")


def record(kind: int, payload: bytes = b"") -> bytes:
    if len(payload) % 2:
        payload += b"\0"
    length = 4 + len(payload)
    if length > 0xFFFF:
        raise ValueError(f"GDS record 0x{kind:04x} too long ({length} bytes)")
    return struct.pack(">HH", length, kind) + payload


def int2(*values: int) -> bytes:
    return struct.pack(f">{len(values)}h", *values)


def int4(*values: int) -> bytes:
    return struct.pack(f">{len(values)}i", *values)


def ascii(text: str) -> bytes:
    return text.encode("ascii")


# ---- elements --------------------------------------------------------------

def structure(cell: Cell) -> bytes:
    out = [record(BGNSTR, int2(*EPOCH, *EPOCH)), record(STRNAME, ascii(cell.name))]
    for rect in cell.rects:
        x0, y0, x1, y1 = rect.box
        out += [record(BOUNDARY), record(LAYER, int2(rect.layer.gds_layer)),
                record(DATATYPE, int2(rect.layer.gds_datatype)),
                record(XY, int4(x0, y0, x1, y0, x1, y1, x0, y1, x0, y0)), record(ENDEL)]
    for label in cell.labels:
        out += [record(TEXT), record(LAYER, int2(label.layer.gds_layer)),
                record(TEXTTYPE, int2(label.layer.gds_datatype)),
                record(XY, int4(label.x, label.y)), record(STRING, ascii(label.text)),
                record(ENDEL)]
    for instance in cell.instances:
        flags, angle = STRANS_FOR[instance.orientation]
        out += [record(SREF), record(SNAME, ascii(instance.cell.name))]
        if flags or angle:
            out.append(record(STRANS, struct.pack(">H", flags)))
            if angle:
                out.append(record(ANGLE, real8(angle)))
        out += [record(XY, int4(instance.x, instance.y)), record(ENDEL)]
    out.append(record(ENDSTR))
    return b"".join(out)


def stream(top: Cell, library: str | None = None) -> bytes:
    out = [record(HEADER, int2(600)), record(BGNLIB, int2(*EPOCH, *EPOCH)),
           record(LIBNAME, ascii(library or top.name)),
           record(UNITS, real8(1e-3) + real8(1e-9))]
    for cell in top.subcells() + [top]:
        out.append(structure(cell))
    out.append(record(ENDLIB))
    return b"".join(out)


def write(top: Cell, path: str | Path, library: str | None = None) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(stream(top, library))
    return path
