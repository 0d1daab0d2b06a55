import re
from pathlib import Path

from kadro import tracking

ROOT = Path(__file__).resolve().parents[1]
NAMES = {(1, 0): "K10", (1, 1): "K11", (2, 0): "K20", (2, 1): "K21"}


def datasheet_rows():
    text = (ROOT / "doc/datasheet.rst").read_text()
    return dict(re.findall(r"(?m)^   \* - (N0Q|K\d\d|T range|scale)\n     - (.+)$", text))


def test_datasheet_gives_the_constants_that_the_benches_read():
    constants = tracking.load()
    rows = datasheet_rows()
    assert rows.pop("N0Q") == str(constants.n0_quarters)
    for power_t, power_q, value in constants.terms:
        assert rows.pop(NAMES[(power_t, power_q)]) == str(value)
    assert rows.pop("T range") == f"{constants.lowest_temp} to {constants.highest_temp}"
    assert rows.pop("scale") == f"2^{constants.scale_bits}"
    assert rows == {}
