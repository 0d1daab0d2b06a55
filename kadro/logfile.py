import math
import re
from pathlib import Path

from kadro.errors import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_log_figures(path, names):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    figures = {}
    for name in names:
        word = re.escape(name)
        if re.search(rf"(?im)^\s*(?:error: measure\s+{word}\b|\.?meas(?:ure)?\s+\w+\s+{word}\b.*failed!)", text):
            raise MeasureError(f"{path}: the measure {name} failed")
        found = re.findall(rf"(?im)^\s*(?:\w+\.)?{word}\s*=\s*(\S*)", text)
        if not found:
            raise MeasureError(f"{path}: no line gives {name}")
        values = set()
        for value in found:
            number = re.fullmatch(rf"({NUMBER})(?:,-?0\.0*e\+00)?", value)
            if not number or not math.isfinite(float(number[1])):
                raise MeasureError(f"{path}: {name} is given as {value!r}, not a finite number")
            values.add(float(number[1]))
        if len(values) > 1:
            raise MeasureError(f"{path}: {name} is given {len(values)} different values")
        figures[name] = values.pop()
    return figures
