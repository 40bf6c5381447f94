# ---------------------------------------------------------------------------
# procedure.py: the production trim of VOUT, once a part
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Optional

# the feedback string, in unit tiles (design review R7): the loop holds the
# tap of code c, R_BOT + SEGMENTS - c tiles above VSS, at VREF
R_TOP = 110
SEGMENTS = 15
R_BOT = 111
R_TOTAL = R_TOP + SEGMENTS + R_BOT  # 236

CODES = 16
MID_CODE = 8
TARGET = 1.20
MAX_EXTRA_READS = 4


def r_below(code: int) -> int:
    """Unit tiles between the tap of a code and VSS."""
    return R_BOT + SEGMENTS - code


def nominal_curve(code: int) -> float:
    """Nominal VOUT(code) / VOUT(mid-code): 118 / (126 - code)."""
    return r_below(MID_CODE) / r_below(code)


class TrimError(Exception):
    """The trim could not be completed from the readings it was given."""

    def __init__(self, message: str, codes: tuple[int, ...]):
        super().__init__(message)
        self.codes = codes


class MissingReading(TrimError):
    """read(code) raised, or gave None, NaN or something that is not a number."""

    def __init__(self, code: int, why: str):
        super().__init__(f"missing reading at code {code}: {why}", (code,))
        self.code = code


class NonMonotonic(TrimError):
    """A higher code read a VOUT not above that of a lower code."""

    def __init__(self, low: int, v_low: float, high: int, v_high: float):
        super().__init__(
            f"non-monotonic trim curve: code {high} reads {v_high:.6g} V, "
            f"not above code {low} at {v_low:.6g} V",
            (low, high),
        )


@dataclass
class TrimResult:
    code: int                   # the code kept
    vout: float                 # VOUT read at that code
    readings: dict[int, float]  # every reading, in the order taken
    estimate: int               # the code computed from the mid-code reading
    pretrim_error_pct: float    # VOUT at mid-code against the target, in percent
    final_error_pct: float      # VOUT at the kept code against the target, in percent
    bracketed: bool = field(default=True)  # codes on both sides of the target were read


def _error_pct(vout: float, target: float) -> float:
    return (vout / target - 1.0) * 100.0


class _Reader:
    """Reads each code once, checks every reading and the curve's order."""

    def __init__(self, read: Callable[[int], Optional[float]], codes: int):
        self._read = read
        self._codes = codes
        self.readings: dict[int, float] = {}

    def __call__(self, code: int) -> float:
        if code in self.readings:
            return self.readings[code]
        if not 0 <= code < self._codes:
            raise ValueError(f"code {code} is outside 0..{self._codes - 1}")
        try:
            value = self._read(code)
        except Exception as error:  # a failed simulation or instrument
            raise MissingReading(code, f"read raised {type(error).__name__}: {error}") from error
        if value is None:
            raise MissingReading(code, "read gave None")
        try:
            vout = float(value)
        except (TypeError, ValueError):
            raise MissingReading(code, f"read gave {value!r}, not a number") from None
        if not math.isfinite(vout):
            raise MissingReading(code, f"read gave {vout}")
        self.readings[code] = vout
        self._check_order()
        return vout

    def _check_order(self) -> None:
        ordered = sorted(self.readings.items())
        for (low, v_low), (high, v_high) in zip(ordered, ordered[1:]):
            if not v_high > v_low:
                raise NonMonotonic(low, v_low, high, v_high)


# the specification, the Python trim procedure: at 27 C and nominal supplies
def trim(
    read: Callable[[int], Optional[float]],
    target: float = TARGET,
    codes: int = CODES,
    mid: int = MID_CODE,
    nominal: Callable[[int], float] = nominal_curve,
    max_extra_reads: int = MAX_EXTRA_READS,
) -> TrimResult:
    """Trim one part. read(code) returns VOUT in volts with that code applied.

    nominal(code) is the design's VOUT(code) / VOUT(mid), increasing with code.
    At most 2 + max_extra_reads readings are taken; each code is read once.
    bracketed is False where the target lies beyond an end code or the read
    limit came first: the kept code is then only the best of those read.
    """
    reader = _Reader(read, codes)
    # mid-code
    v_mid = reader(mid)

    def predicted(code: int) -> float:
        return v_mid * nominal(code)

    # the nominal curve scaled by the mid-code reading
    estimate = min(range(codes), key=lambda code: (abs(predicted(code) - target), abs(code - mid)))
    code = estimate
    vout = reader(code)

    # Verify, and read on toward the target until it is passed: a monotonic
    # curve then has its best code among the last two read, whatever its steps.
    # Also within half a nominal step of the target: on a bowed curve, or one
    # with steps growing or shrinking with code, the neighbour can still be
    # nearer, at one reading more where the curve is nominal.
    extra = 0
    bracketed = True
    while vout != target:
        direction = 1 if vout < target else -1
        neighbour = code + direction
        if not 0 <= neighbour < codes:
            bracketed = False  # the target lies beyond this end code
            break
        if neighbour not in reader.readings:
            if extra == max_extra_reads:
                bracketed = False
                break
            extra += 1
        v_next = reader(neighbour)
        passed = (v_next - target) * (vout - target) <= 0
        code, vout = neighbour, v_next
        if passed:
            break

    best = min(reader.readings, key=lambda c: (abs(reader.readings[c] - target), abs(c - estimate)))
    return TrimResult(
        code=best,
        vout=reader.readings[best],
        readings=dict(reader.readings),
        estimate=estimate,
        pretrim_error_pct=_error_pct(v_mid, target),
        final_error_pct=_error_pct(reader.readings[best], target),
        bracketed=bracketed,
    )


@dataclass
class Spread:
    n: int
    mean: float
    sigma: float  # sample standard deviation (n - 1)
    low: float
    high: float

    def __str__(self) -> str:
        return (f"n = {self.n}, mean = {self.mean:.4g}, sigma = {self.sigma:.4g}, "
                f"min = {self.low:.4g}, max = {self.high:.4g}")


def spread(values) -> Spread:
    """The spread of pre-trim (or final) errors over parts: mean, sigma, extremes."""
    data = [float(v) for v in values]
    if not data:
        raise ValueError("no values")
    if not all(math.isfinite(v) for v in data):
        raise ValueError("a value is not finite")
    n = len(data)
    mean = sum(data) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in data) / (n - 1)) if n > 1 else 0.0
    return Spread(n, mean, sigma, min(data), max(data))
