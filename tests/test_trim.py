# ---------------------------------------------------------------------------
# test_trim.py: the trim procedure on known curves
# ---------------------------------------------------------------------------

import math

import pytest

from trim import (
    CODES,
    MAX_EXTRA_READS,
    MID_CODE,
    R_TOTAL,
    TARGET,
    MissingReading,
    NonMonotonic,
    TrimError,
    nominal_curve,
    r_below,
    spread,
    trim,
)

NOMINAL_STEP = 0.0095  # about the nominal step at mid-code, as a fraction of VOUT


def mid_vout(offset_pct):
    """VOUT at mid-code for a pre-trim error of offset_pct."""
    return TARGET * (1 + offset_pct / 100)


def linear(offset_pct, step=NOMINAL_STEP):
    v8 = mid_vout(offset_pct)
    return lambda code: v8 * (1 + step * (code - MID_CODE))


def bowed(offset_pct, step=NOMINAL_STEP, bow=0.00025):
    """Steps of 1.33% of VOUT at code 0 falling to 0.63% at code 14."""
    v8 = mid_vout(offset_pct)
    return lambda code: v8 * (1 + step * (code - MID_CODE) - bow * (code - MID_CODE) ** 2)


def from_steps(offset_pct, steps):
    """A curve from its 15 steps (fractions of VOUT at mid-code), steps[c] from code c to c + 1."""
    levels = [0.0] * CODES
    for code in range(MID_CODE + 1, CODES):
        levels[code] = levels[code - 1] + steps[code - 1]
    for code in range(MID_CODE - 1, -1, -1):
        levels[code] = levels[code + 1] - steps[code]
    v8 = mid_vout(offset_pct)
    return lambda code: v8 * (1 + levels[code])


GROWING = [0.005 + 0.009 * k / 14 for k in range(15)]  # 0.5% at code 0 up to 1.4% at code 14
SHRINKING = GROWING[::-1]


def growing(offset_pct):
    return from_steps(offset_pct, GROWING)


def shrinking(offset_pct):
    return from_steps(offset_pct, SHRINKING)


def nominal(offset_pct):
    v8 = mid_vout(offset_pct)
    return lambda code: v8 * nominal_curve(code)


# all 16 codes read: the procedure, reading only a few, must land on this
def best_code(curve):
    return min(range(CODES), key=lambda code: abs(curve(code) - TARGET))


class Counted:
    """A read function that records the codes asked for."""

    def __init__(self, curve):
        self.curve = curve
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return self.curve(code)


def check_lands_on_best(curve):
    read = Counted(curve)
    result = trim(read)
    assert result.code == best_code(curve)
    assert result.vout == curve(result.code)
    assert read.asked[0] == MID_CODE
    assert len(read.asked) == len(set(read.asked)), "a code was read twice"
    assert len(read.asked) <= 2 + MAX_EXTRA_READS
    assert result.readings == {code: curve(code) for code in read.asked}
    assert list(result.readings) == read.asked
    return result


# The design's own curve ---------------------------------------------------

def test_nominal_curve_is_the_strings():
    assert R_TOTAL == 236
    assert r_below(MID_CODE) * 2 == R_TOTAL  # mid-code gives VOUT = 2 VREF
    for code in range(CODES):
        assert nominal_curve(code) == pytest.approx(118 / (126 - code), rel=1e-12)
    down = (1 - nominal_curve(0)) * 100
    up = (nominal_curve(15) - 1) * 100
    step = max(nominal_curve(c + 1) - nominal_curve(c) for c in range(CODES - 1)) * 100
    assert down == pytest.approx(6.35, abs=0.005)
    assert up == pytest.approx(6.31, abs=0.005)
    assert step == pytest.approx(0.949, abs=0.0005)


@pytest.mark.parametrize("offset_pct", [-5.9, -3.3, -1.05, 0.47, 2.6, 4.4, 5.8])
def test_nominal_curve_needs_no_search(offset_pct):
    curve = nominal(offset_pct)
    result = check_lands_on_best(curve)
    assert result.estimate == result.code
    assert abs(result.final_error_pct) <= 0.5 * 0.949 + 1e-9
    assert len(result.readings) <= 3


# A known linear and a known bowed curve ------------------------------------

@pytest.mark.parametrize("offset_pct", [-5.5, -4.1, -2.7, -0.6, 0.0, 0.35, 1.9, 3.2, 4.75, 5.5])
def test_linear_curve_lands_on_best_code(offset_pct):
    curve = linear(offset_pct)
    result = check_lands_on_best(curve)
    assert result.pretrim_error_pct == pytest.approx(offset_pct, abs=1e-9)
    assert result.bracketed == (curve(0) <= TARGET <= curve(CODES - 1))


# 2.23 and 3.07 % are offsets at which the verified code is within half a
# nominal step of the target and still not the best code of this curve.
@pytest.mark.parametrize("offset_pct", [-5.5, -3.9, -2.2, -0.8, 0.9, 2.23, 3.07, 3.87, 5.1])
def test_bowed_curve_lands_on_best_code(offset_pct):
    curve = bowed(offset_pct)
    result = check_lands_on_best(curve)
    # at -5.5 % the bowed curve's top code falls short of the target
    assert result.bracketed == (curve(0) <= TARGET <= curve(CODES - 1))


@pytest.mark.parametrize("shape", [linear, bowed, growing, shrinking, nominal])
def test_best_code_over_all_offsets(shape):
    """Every pre-trim error from -5.5 % to +5.5 % in steps of 0.05 %."""
    for tenth in range(-110, 111):
        curve = shape(tenth * 0.05)
        best = best_code(curve)
        result = trim(curve)
        assert result.code == best, f"offset {tenth * 0.05:.2f} %: code {result.code}, best {best}"
        assert len(result.readings) <= 2 + MAX_EXTRA_READS


# Unequal steps in both orders: the nominal-step estimate is off -------------

@pytest.mark.parametrize("offset_pct", [-5, -4, -3, 3])
def test_steps_growing_with_code(offset_pct):
    curve = growing(offset_pct)
    result = check_lands_on_best(curve)
    assert abs(result.estimate - result.code) == 1, "the case must need the neighbour search"


@pytest.mark.parametrize("offset_pct", [-5, -4, 3, 4, 5])
def test_steps_shrinking_with_code(offset_pct):
    curve = shrinking(offset_pct)
    result = check_lands_on_best(curve)
    assert result.estimate != result.code, "the case must need the neighbour search"


def test_errors_are_reported_in_percent():
    curve = linear(3.0)
    result = trim(curve)
    assert result.pretrim_error_pct == pytest.approx(3.0)
    assert result.final_error_pct == pytest.approx((curve(result.code) / TARGET - 1) * 100)


def test_target_beyond_the_range_keeps_the_end_code():
    curve = linear(-8.0)  # needs more than the 6.3 % that code 15 gives
    result = trim(curve)
    assert result.code == 15
    assert not result.bracketed
    assert result.final_error_pct < -1


def test_read_limit_bounds_a_far_estimate():
    # steps of a quarter of the nominal one: the estimate falls far short
    curve = linear(-2.0, step=NOMINAL_STEP / 4)
    read = Counted(curve)
    result = trim(read)
    assert len(read.asked) == 2 + MAX_EXTRA_READS
    assert not result.bracketed
    assert result.code == max(read.asked)  # the best of those read


# Missing and non-monotonic readings must fail, naming the code(s) -----------

def with_gap(curve, missing, value):
    def read(code):
        if code == missing:
            if isinstance(value, Exception):
                raise value
            return value
        return curve(code)
    return read


@pytest.mark.parametrize("value", [None, math.nan, float("inf"), "", RuntimeError("ngspice: timestep too small")])
def test_missing_reading_at_the_verified_code(value):
    curve = linear(3.0)
    code = trim(curve).estimate
    with pytest.raises(MissingReading, match=rf"\bcode {code}\b") as caught:
        trim(with_gap(curve, code, value))
    assert caught.value.code == code
    assert caught.value.codes == (code,)


def test_missing_reading_at_mid_code():
    with pytest.raises(MissingReading, match=r"\bcode 8\b"):
        trim(with_gap(linear(1.0), MID_CODE, None))


def test_missing_reading_during_the_neighbour_search():
    curve = growing(-4)  # estimate 13, best 12: the search reads 12
    with pytest.raises(MissingReading, match=r"\bcode 12\b"):
        trim(with_gap(curve, 12, math.nan))


def test_non_monotonic_verified_code():
    curve = linear(3.0)
    code = trim(curve).estimate  # below mid-code
    assert code < MID_CODE
    bad = with_gap(curve, code, curve(MID_CODE) + 0.001)  # reads above mid-code
    with pytest.raises(NonMonotonic, match=rf"code {MID_CODE}\b.*code {code}\b") as caught:
        trim(bad)
    assert caught.value.codes == (code, MID_CODE)
    assert isinstance(caught.value, TrimError)


def test_non_monotonic_during_the_neighbour_search():
    curve = growing(-4)  # reads 8, 13, then 12
    bad = with_gap(curve, 12, curve(13))  # code 12 equal to code 13: not below it
    with pytest.raises(NonMonotonic) as caught:
        trim(bad)
    assert caught.value.codes == (12, 13)
    assert "code 12" in str(caught.value) and "code 13" in str(caught.value)


# Pre-trim spread ------------------------------------------------------------

def test_spread_of_pretrim_errors():
    errors = [trim(linear(offset)).pretrim_error_pct for offset in (-2.0, -1.0, 0.5, 1.5, 3.0)]
    result = spread(errors)
    assert result.n == 5
    assert result.mean == pytest.approx(0.4)
    assert result.sigma == pytest.approx(math.sqrt(sum((e - 0.4) ** 2 for e in errors) / 4))
    assert (result.low, result.high) == pytest.approx((-2.0, 3.0))
    assert "sigma" in str(result)


def test_spread_refuses_missing_values():
    with pytest.raises(ValueError):
        spread([0.1, math.nan])
    with pytest.raises(ValueError):
        spread([])
