from pathlib import Path

import numpy as np

from kadro.errors import MeasureError


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        lowered = [known.lower() for known in self.names]
        wanted = [name.lower()]
        if "(" not in name:
            wanted.append(f"v({name.lower()})")
        for candidate in wanted:
            if candidate in lowered:
                return self.data[:, lowered.index(candidate)]
        raise MeasureError(f"{self.path}: no column {name}, only {' '.join(self.names)}")

    def check_reaches(self, stop):
        # the printed time carries seven digits
        end = float(self.scale[-1])
        if end < stop * (1 - 1e-6):
            raise MeasureError(f"{self.path}: the record ends at {end * 1e6:.6g} us, short of the stop time {stop * 1e6:.6g} us")


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty")
    (_, names), body = rows[0], rows[1:]

    # header
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: no header line of column names (set wr_vecnames before wrdata)")
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: first column is {names[0]}, not {scale}")
    lowered = [name.lower() for name in names]
    for name in lowered:
        if lowered.count(name) > 1:
            raise MeasureError(f"{path}: column {name} appears twice (set wr_singlescale before wrdata)")
    if not body:
        raise MeasureError(f"{path}: header but no data")

    # rows
    for number, fields in body:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} holds {len(fields)} values for {len(names)} columns")
    try:
        data = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        number, word = next((number, word) for number, fields in body for word in fields if not _is_number(word))
        raise MeasureError(f"{path}: line {number} holds {word!r}, not a number") from None
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise MeasureError(f"{path}: line {body[int(np.argmin(finite))][0]} holds a value that is not finite")

    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        number = body[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}: {names[0]} does not increase at line {number}")
    return Table(path, names, data)
