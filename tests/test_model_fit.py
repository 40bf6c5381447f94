# ---------------------------------------------------------------------------
# test_model_fit.py: model fits on signals with known answers
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from modelfit import (FitError, capacitance, decay_time, ekv, fit_buffer, fit_ea, fit_pass,
                      fit_pullup, pullup_tau, slew, vgs_at)

REPO = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", REPO / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

UT = 0.025865


def close(value, answer, rel):
    return abs(value / answer - 1) <= rel


# pass device
def pass_curve(is_p=3.8e-3, vt=0.83, n=1.14):
    vgs = np.arange(-0.6, 1.4, 2e-3)
    return vgs, is_p * ekv((vgs - vt) / (2 * n * UT))


def test_pass_known_answer():
    p = fit_pass(*pass_curve(), UT)
    assert close(p["is_p"], 3.8e-3, 0.02)
    assert abs(p["vt_p"] - 0.83) < 2e-3
    assert abs(p["n_p"] - 1.14) < 5e-3


def test_pass_factor_of_two_seen():
    vgs, ids = pass_curve()
    p = fit_pass(vgs, 2 * ids, UT)
    assert close(p["is_p"], 7.6e-3, 0.02)


def test_vgs_at():
    vgs, ids = pass_curve()
    v = vgs_at(vgs, ids, 2e-3)
    assert close(3.8e-3 * float(ekv((v - 0.83) / (2 * 1.14 * UT))), 2e-3, 1e-3)
    with pytest.raises(FitError):
        vgs_at(vgs, ids, 1.0)


def test_pass_falling_current_fails():
    vgs, ids = pass_curve()
    with pytest.raises(FitError):
        fit_pass(vgs, ids[::-1], UT)


# capacitance from an AC current of 1 V
def test_capacitance_and_its_sign():
    f = np.logspace(5, 6, 6)
    assert close(capacitance(f, 2 * math.pi * f * 6.2e-12), 6.2e-12, 1e-9)
    assert capacitance(f, -2 * math.pi * f * 6.2e-12) < 0


# error amplifier: H = -gm R / (1 + j w R C), Z = R / (1 + j w R C)
def ea_response(gm=128e-6, r=1.2e8, c=4.2e-12, sign=-1):
    f = np.logspace(0, 9, 181)
    z = r / (1 + 2j * math.pi * f * r * c)
    h = sign * gm * z
    return f, h.real, h.imag, f, z.real, z.imag


def test_ea_known_answer():
    e = fit_ea(*ea_response())
    assert close(e["gm_ea"], 128e-6, 0.02)
    assert close(e["r_ea"], 1.2e8, 0.02)
    assert close(e["c_amp"], 4.2e-12, 0.02)


def test_ea_factor_of_two_seen():
    e = fit_ea(*ea_response(gm=256e-6))
    assert close(e["gm_ea"], 256e-6, 0.02)
    assert close(e["c_amp"], 4.2e-12, 0.02)


def test_ea_not_inverting_fails():
    with pytest.raises(FitError, match="not inverting"):
        fit_ea(*ea_response(sign=1))


def test_slew_sign():
    t = np.linspace(0, 1e-6, 101)
    v = np.where(t < 0.5e-6, 2.0, 2.0 - 9.4e6 * (t - 0.5e-6))
    assert close(slew(t, v, 0, 1e-6), -9.4e6, 1e-6)
    assert close(slew(t, -v, 0, 1e-6), 9.4e6, 1e-6)


# buffer: source isrc, sink isnk, gain gm about vos
def buffer_curve(gm=0.574e-3, vos=0.0356, isrc=122.6e-6, isnk=82.4e-6):
    # wide enough that the limits are reached, as in the transistor sweeps
    d = np.arange(-1.5, 1.5, 1e-3)
    x = gm * (d - vos)
    return d, np.where(x > 0, isrc * np.tanh(x / isrc), isnk * np.tanh(x / isnk))


def test_buffer_known_answer():
    b = fit_buffer(*buffer_curve())
    assert close(b["gm_b"], 0.574e-3, 0.02)
    assert abs(b["vos_b"] - 0.0356) < 1e-4
    assert close(b["isrc_b"], 122.6e-6, 0.01)
    assert close(b["isnk_b"], 82.4e-6, 0.01)


def test_buffer_source_and_sink_not_swapped():
    d, i = buffer_curve(isrc=300e-6, isnk=80e-6)
    b = fit_buffer(d, i)
    assert b["isrc_b"] > 3 * b["isnk_b"]


def test_buffer_inverted_fails():
    d, i = buffer_curve()
    with pytest.raises(FitError):
        fit_buffer(d, -i)


def test_decay_time():
    t = np.linspace(0, 300e-9, 301)
    assert close(decay_time(t, 1e-4 * np.exp(-t / 67e-9), 5e-9, 80e-9), 67e-9, 1e-6)
    with pytest.raises(FitError):
        decay_time(t, 1e-4 * np.exp(t / 67e-9), 5e-9, 80e-9)


def test_pullup_tau():
    t = np.linspace(0, 300e-9, 301)
    assert close(pullup_tau(t, 1e-4 * np.exp(-t / 67e-9), 5e-9, 80e-9), 67e-9, 1e-6)
    # a current that only rises after the drop, or one below zero: no kick, no pull-up
    assert pullup_tau(t, 5e-5 * (1 - np.exp(-t / 10e-9)), 5e-9, 80e-9) == 0.0
    assert pullup_tau(t, -1e-4 * np.exp(-t / 67e-9), 5e-9, 80e-9) == 0.0
    with pytest.raises(FitError):
        pullup_tau(t[:2], np.ones(2), 5e-9, 80e-9)


# pull-up: I = i_pu (ekv((x + k dv) / 2) - ekv(x / 2))
def pullup(dv, i_pu=2.9e-6, x=5.65, k=52.5):
    return i_pu * (ekv((x + k * dv) / 2) - ekv(x / 2))


DROPS = np.array([0.025, 0.05, 0.1, 0.15, 0.2])


def test_pullup_known_answer():
    p = fit_pullup(DROPS, pullup(DROPS))
    # the fit is judged by the current it predicts, in and between its points
    for dv in (0.025, 0.075, 0.2):
        assert close(float(pullup(dv, p["i_pu"], p["x_pu"], p["k_pu"])), float(pullup(dv)), 0.03)


def test_pullup_factor_of_two_seen():
    p = fit_pullup(DROPS, 2 * pullup(DROPS))
    assert close(float(pullup(0.1, p["i_pu"], p["x_pu"], p["k_pu"])), 2 * float(pullup(0.1)), 0.03)


def test_pullup_none_is_zero():
    assert fit_pullup(DROPS, np.full(5, 1e-7))["i_pu"] == 0.0


def test_pullup_falling_is_none():
    # the buffer's current falling on a VOUT drop: no pull-up, never a negative one
    assert fit_pullup(DROPS, -pullup(DROPS))["i_pu"] == 0.0


def test_pullup_not_rising_fails():
    e = pullup(DROPS)
    with pytest.raises(FitError):
        fit_pullup(DROPS, e[::-1])


# missing or garbled block results
@pytest.mark.parametrize("columns", [
    ([], []),
    ([1.0, 2.0, float("nan")], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
], ids=["empty", "not_a_number", "unequal"])
def test_garbled_arrays_fail(columns):
    with pytest.raises(FitError):
        fit_buffer(*columns)
    with pytest.raises(FitError):
        fit_pass(*columns, UT)


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchFailed, match="no result"):
        model_bench.read_wrdata(tmp_path / "buf_dc.txt")


@pytest.mark.parametrize("text", [
    "ib vd\n",
    "ib vd\n1e-6 0.1\n2e-6\n",
    "ib vd\n1e-6 zero\n",
    "",
], ids=["no_lines", "short_line", "word", "empty"])
def test_garbled_result_file_fails(tmp_path, text):
    path = tmp_path / "buf_dc.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchFailed):
        model_bench.read_wrdata(path)


def test_good_result_file(tmp_path):
    path = tmp_path / "buf_dc.txt"
    path.write_text(" v-sweep ib vd\n 1.0 1e-6 0.1\n 1.1 2e-6 0.2\n")
    data = model_bench.read_wrdata(path)
    assert list(data) == ["v-sweep", "ib", "vd"]
    assert data["ib"][1] == 2e-6
