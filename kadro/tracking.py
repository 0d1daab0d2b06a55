import tomllib
from dataclasses import dataclass
from pathlib import Path

from kadro.errors import MeasureError
from kadro.trim import FRACTION_BITS, TOP

CONSTANTS = Path(__file__).with_name("tracking.toml")
KEYS = {"reference_temp", "lowest_temp", "highest_temp", "fraction_bits", "scale_bits", "n0_quarters", "term"}
WORD = 2 ** 63
TERM_KEYS = {"t", "q", "coefficient"}


@dataclass(frozen=True)
class Tracking:
    """code(T) = saturate(round(code27 - (N0 - code27) d(T, code27)), 0, 255) in integer arithmetic.

    code27 is held in units of 2**-fraction_bits (quarters), N0 too, and d(T, q) * 2**scale_bits is the sum of
    coefficient * t**i * q**j over the terms, with t = T - reference_temp in whole degrees and T first held to the
    fitted range. The result is rounded once, half up (toward plus infinity, negative values too), then saturated.
    Every intermediate value must fit a signed 64-bit word."""
    reference_temp: int
    lowest_temp: int
    highest_temp: int
    fraction_bits: int
    scale_bits: int
    n0_quarters: int
    terms: tuple

    @property
    def quarters_top(self):
        return TOP << self.fraction_bits

    def check_quarters(self, quarters):
        if isinstance(quarters, bool) or not isinstance(quarters, int):
            raise MeasureError(f"code27 must be a whole number of 2**-{self.fraction_bits} codes, not {quarters!r}")
        if not 0 <= quarters <= self.quarters_top:
            raise MeasureError(f"code27 of {quarters} 2**-{self.fraction_bits} codes lies outside 0 to {self.quarters_top}")

    def scaled_drift(self, temperature, quarters):
        """d(T, q) * 2**scale_bits, an integer."""
        if isinstance(temperature, bool) or not isinstance(temperature, int):
            raise MeasureError(f"the temperature must be whole degrees C, not {temperature!r}")
        self.check_quarters(quarters)
        t = min(max(temperature, self.lowest_temp), self.highest_temp) - self.reference_temp
        total = 0
        for power_t, power_q, coefficient in self.terms:
            total += coefficient * t ** power_t * quarters ** power_q
            if abs(total) >= WORD:
                raise MeasureError(f"d overflows 64 bits at T = {temperature}, code27 = {quarters} quarters")
        return total

    def drift(self, temperature, quarters):
        return self.scaled_drift(temperature, quarters) / 2 ** self.scale_bits

    def code(self, temperature, quarters):
        drift = self.scaled_drift(temperature, quarters)
        numerator = (quarters << self.scale_bits) - (self.n0_quarters - quarters) * drift
        if abs(numerator) >= WORD or abs((self.n0_quarters - quarters) * drift) >= WORD:
            raise MeasureError(f"the code overflows 64 bits at T = {temperature}, code27 = {quarters} quarters")
        shift = self.scale_bits + self.fraction_bits
        code = (numerator + (1 << (shift - 1))) >> shift
        return min(max(code, 0), TOP)


def quarters_of(code, fraction_bits=FRACTION_BITS):
    """A whole code as code27 with its fractional bits."""
    return int(code) << fraction_bits


def load(path=CONSTANTS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: not TOML ({error})") from None
    if set(data) != KEYS:
        raise MeasureError(f"{path}: keys {sorted(data)}, not {sorted(KEYS)}")
    for key in KEYS - {"term"}:
        if isinstance(data[key], bool) or not isinstance(data[key], int):
            raise MeasureError(f"{path}: {key} = {data[key]!r}, not an integer")
    if not data["lowest_temp"] <= data["reference_temp"] <= data["highest_temp"]:
        raise MeasureError(f"{path}: reference_temp {data['reference_temp']} lies outside the range "
                           f"{data['lowest_temp']} to {data['highest_temp']}")
    if not 0 <= data["fraction_bits"] <= 8 or not 1 <= data["scale_bits"] <= 62:
        raise MeasureError(f"{path}: fraction_bits {data['fraction_bits']} or scale_bits {data['scale_bits']} out of range")
    if not isinstance(data["term"], list) or not data["term"]:
        raise MeasureError(f"{path}: no [[term]] entries")
    terms = []
    for number, term in enumerate(data["term"], 1):
        if not isinstance(term, dict) or set(term) != TERM_KEYS:
            raise MeasureError(f"{path}: term {number} has keys {sorted(term) if isinstance(term, dict) else term}, "
                               f"not {sorted(TERM_KEYS)}")
        if any(isinstance(term[key], bool) or not isinstance(term[key], int) for key in TERM_KEYS):
            raise MeasureError(f"{path}: term {number} holds a value that is not an integer")
        if term["t"] < 1 or term["q"] < 0:
            raise MeasureError(f"{path}: term {number} has powers t^{term['t']} q^{term['q']}; t must be at least 1")
        terms.append((term["t"], term["q"], term["coefficient"]))
    if len({(power_t, power_q) for power_t, power_q, _ in terms}) != len(terms):
        raise MeasureError(f"{path}: two terms with the same powers")
    tracking = Tracking(data["reference_temp"], data["lowest_temp"], data["highest_temp"], data["fraction_bits"],
                        data["scale_bits"], data["n0_quarters"], tuple(terms))
    if not tracking.quarters_top < tracking.n0_quarters:
        raise MeasureError(f"{path}: N0 of {data['n0_quarters']} 2**-{data['fraction_bits']} codes lies within the code range")
    return tracking
