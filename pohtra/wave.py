import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NUMERIC = str.maketrans("", "", "0123456789.eE+- \t\n")


class MeasureError(Exception):
    pass


class Record:
    def __init__(self, path, names, columns):
        self.path = Path(path)
        self.names = names
        self.columns = columns

    @property
    def scale(self):
        return self.columns[self.names[0].lower()]

    def has(self, name):
        return name.lower() in self.columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"{self.path.name}: no column {name} (has {' '.join(self.names)})")
        return self.columns[key]

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name}: column {name} is complex, a real one is needed")
        return values

    def complex(self, name):
        values = self[name]
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name}: column {name} is real, a complex pair is needed")
        return values


def read_text(path):
    """The whole text of a record, which must end with a newline."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name}: not a text file") from None

    # ngspice ends every row with a newline, which a file cut inside a row lacks
    if not text.endswith("\n"):
        raise MeasureError(f"{path.name}: ends inside a row, the file is truncated")
    return text


def read(path):
    path = Path(path)
    text = read_text(path)
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 3:
        raise MeasureError(f"{path.name}: holds fewer than two rows")

    header = lines[0].split()
    if any(NUMBER.fullmatch(name) for name in header):
        raise MeasureError(f"{path.name}: the first line is not a header of names (set wr_vecnames)")
    width = len(header)

    # a character check first, because float() would also take nan, inf and 1_0
    body = "\n".join(lines[1:])
    stray = body.translate(NUMERIC)
    if stray:
        number = next(n for n, line in enumerate(lines[1:], start=2) if line.translate(NUMERIC))
        raise MeasureError(f"{path.name}: line {number} holds a non-numeric character {stray[0]!r}")

    for number, line in enumerate(lines[1:], start=2):
        count = len(line.split())
        if count != width:
            raise MeasureError(f"{path.name}: line {number} has {count} fields, the header {width}")
    try:
        table = np.array(body.split(), dtype=float).reshape(len(lines) - 1, width)
    except ValueError:
        number, field = next(
            (n, field) for n, line in enumerate(lines[1:], start=2)
            for field in line.split() if not NUMBER.fullmatch(field))
        raise MeasureError(f"{path.name}: line {number} holds a malformed number {field!r}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name}: holds a value out of range")

    # ngspice writes a complex vector as two columns (real, imaginary) under the same name
    names = []
    columns = {}
    index = 0
    while index < width:
        name = header[index]
        key = name.lower()
        if key in columns:
            raise MeasureError(f"{path.name}: column {name} appears twice (set wr_singlescale)")
        if index + 1 < width and header[index + 1].lower() == key:
            columns[key] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[key] = table[:, index]
            index += 1
        names.append(name)

    scale = columns[names[0].lower()]
    if np.iscomplexobj(scale):
        raise MeasureError(f"{path.name}: the scale {names[0]} is complex")
    if len(names) < 2:
        raise MeasureError(f"{path.name}: holds a scale and no vector")
    if not np.all(np.diff(scale) > 0):
        row = int(np.argmin(np.diff(scale) > 0)) + 3
        raise MeasureError(f"{path.name}: {names[0]} does not increase at line {row}")

    return Record(path, names, columns)
