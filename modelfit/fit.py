# ---------------------------------------------------------------------------
# fit.py: model parameters from block simulation results
# ---------------------------------------------------------------------------

from __future__ import annotations

import math

import numpy as np


class FitError(ValueError):
    """A block result that is missing, garbled or of the wrong sign."""


class NoDecay(FitError):
    """A well-formed result with no decaying excess in the window."""


def _arrays(*columns, least: int) -> list[np.ndarray]:
    out = []
    for column in columns:
        a = np.asarray(column, dtype=float)
        if a.ndim != 1 or a.size < least:
            raise FitError(f"fewer than {least} points")
        if not np.all(np.isfinite(a)):
            raise FitError("a point is not a number")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise FitError("columns of unequal length")
    return out


def ekv(a):
    """ln^2(1 + exp(a)), the EKV interpolation, as in the Verilog-A model."""
    a = np.asarray(a, dtype=float)
    return np.where(a > 40.0, a * a, np.log1p(np.exp(np.minimum(a, 40.0))) ** 2)


# pass device: ID = is_p ekv((Vgs - vt_p) / (2 n_p ut))
PASS_RANGE = (10e-6, 40e-3)    # A, the currents fitted


def fit_pass(vgs, ids, ut: float) -> dict[str, float]:
    vgs, ids = _arrays(vgs, ids, least=10)
    keep = (ids >= PASS_RANGE[0]) & (ids <= PASS_RANGE[1])
    if np.count_nonzero(keep) < 10:
        raise FitError("fewer than 10 points between 10 uA and 40 mA")
    v, i = vgs[keep], ids[keep]
    if np.any(np.diff(v) <= 0) or np.any(np.diff(i) <= 0):
        raise FitError("drain current not rising with Vgs")
    logi = np.log(i)

    def best(ns, vts):
        n, vt = np.meshgrid(ns, vts, indexing="ij")
        g = np.log(ekv((v[None, None, :] - vt[..., None]) / (2 * n[..., None] * ut)))
        log_is = np.mean(logi - g, axis=-1)
        err = np.sum((logi - g - log_is[..., None]) ** 2, axis=-1)
        k = np.unravel_index(np.argmin(err), err.shape)
        return n[k], vt[k], math.exp(log_is[k]), err[k]

    n, vt, _, _ = best(np.arange(1.0, 2.5, 0.02), np.arange(v[0] - 0.3, v[-1], 0.005))
    n, vt, is_p, err = best(np.arange(n - 0.03, n + 0.03, 0.002), np.arange(vt - 0.01, vt + 0.01, 0.0005))
    rms = math.sqrt(err / v.size)
    if rms > 0.05:
        raise FitError(f"pass device: rms error {rms * 100:.1f} % in log ID")
    return {"is_p": is_p, "vt_p": vt, "n_p": n, "ut_p": ut}


def vgs_at(vgs, ids, current: float) -> float:
    """Vgs at a drain current, by interpolation in log ID."""
    vgs, ids = _arrays(vgs, ids, least=2)
    if not ids.min() < current < ids.max():
        raise FitError(f"{current:g} A lies outside the sweep")
    return float(np.interp(math.log(current), np.log(np.maximum(ids, 1e-18)), vgs))


def capacitance(freq, imag_current) -> float:
    """C from the imaginary part of a 1 V AC current, median over the points."""
    freq, im = _arrays(freq, imag_current, least=1)
    c = np.median(im / (2 * math.pi * freq))
    return float(c)


# error amplifier: H(f) = -gm / (1 / R + j 2 pi f C)
def fit_ea(freq, gain_re, gain_im, zfreq, z_re, z_im) -> dict[str, float]:
    freq, gr, gi = _arrays(freq, gain_re, gain_im, least=10)
    zf, zr, zi = _arrays(zfreq, z_re, z_im, least=10)
    h = gr + 1j * gi
    z = zr + 1j * zi
    a0 = abs(h[0])
    if a0 < 10:
        raise FitError(f"EA gain {a0:.3g} at {freq[0]:g} Hz")
    if h[0].real >= 0:
        raise FitError("EA gain is not inverting from FBE to AMPOUT")
    r = abs(z[0])
    roll = (np.abs(z) < r / 10) & (np.abs(z) > r / 1000)
    if np.count_nonzero(roll) < 3:
        raise FitError("AMPOUT impedance never rolls off")
    c = float(np.median(1 / (2 * math.pi * zf[roll] * np.abs(z[roll]))))
    slope = (np.abs(h) < a0 / 10) & (np.abs(h) > 1)
    if np.count_nonzero(slope) < 3:
        raise FitError("EA gain never falls by 20 dB")
    gbw = float(np.median(freq[slope] * np.abs(h[slope])))
    gm = 2 * math.pi * gbw * c
    return {"gm_ea": gm, "r_ea": a0 / gm, "c_amp": c, "a0_ea": a0, "gbw_ea": gbw, "r_amp": r}


def slew(t, v, start: float, stop: float) -> float:
    """Steepest slope of v between start and stop, with its sign (V/s)."""
    t, v = _arrays(t, v, least=3)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than 3 points between {start:g} and {stop:g} s")
    d = np.diff(v[inside]) / np.diff(t[inside])
    return float(d[np.argmax(np.abs(d))])


# buffer: I = isrc tanh(gm (d - vos) / isrc), isnk below vos
def fit_buffer(delta, current) -> dict[str, float]:
    d, i = _arrays(delta, current, least=10)
    if np.any(np.diff(d) <= 0):
        raise FitError("buffer sweep not rising")
    cross = np.nonzero(np.diff(np.sign(i)) > 0)[0]
    if cross.size != 1:
        raise FitError(f"buffer current crosses zero {cross.size} times rising")
    k = cross[0]
    vos = float(d[k] - i[k] * (d[k + 1] - d[k]) / (i[k + 1] - i[k]))
    near = np.abs(d - vos) <= 0.01
    if np.count_nonzero(near) < 2:
        near = np.zeros_like(near)
        near[k:k + 2] = True
    gm = float(np.polyfit(d[near], i[near], 1)[0])
    isrc, isnk = float(i.max()), float(-i.min())
    if gm <= 0 or isrc <= 0 or isnk <= 0:
        raise FitError("buffer: a limit or its gain is not positive")
    return {"vos_b": vos, "gm_b": gm, "isrc_b": isrc, "isnk_b": isnk}


def decay_time(t, excess, start: float, stop: float) -> float:
    """Time constant of an exponential decay, from a line through log(excess)."""
    t, e = _arrays(t, excess, least=3)
    inside = (t >= start) & (t <= stop) & (e > 0)
    if np.count_nonzero(inside) < 3:
        raise NoDecay("too few positive points for a decay")
    slope = np.polyfit(t[inside], np.log(e[inside]), 1)[0]
    if slope >= 0:
        raise NoDecay("excess does not decay")
    return float(-1 / slope)


def pullup_tau(t, excess, start: float, stop: float) -> float:
    """The pull-up's high-pass time constant; 0 where the excess does not decay."""
    # a buffer current that still rises 5 to 80 ns after the drop is no high-passed kick
    try:
        return decay_time(t, excess, start, stop)
    except NoDecay:
        return 0.0


# pull-up: I = i_pu (ekv((x_pu + k_pu dv) / 2) - ekv(x_pu / 2)), dv the VOUT drop on it
PULLUP_FLOOR = 5e-6   # A: a largest excess below this (or one falling) is no pull-up at all
NO_PULLUP = {"i_pu": 0.0, "x_pu": 0.0, "k_pu": 0.0}


def fit_pullup(drop, excess) -> dict[str, float]:
    dv, e = _arrays(drop, excess, least=3)
    if np.any(dv <= 0) or np.any(np.diff(dv) <= 0):
        raise FitError("VOUT drops must be positive and rising")
    if e.max() < PULLUP_FLOOR:
        return dict(NO_PULLUP)
    if np.any(e <= 0) or np.any(np.diff(e) <= 0):
        raise FitError("pull-up excess not positive and rising with the drop")
    loge = np.log(e)
    x, k = np.meshgrid(np.arange(-20.0, 10.0, 0.05), np.arange(1.0, 80.0, 0.25), indexing="ij")
    g = ekv((x[..., None] + k[..., None] * dv) / 2) - ekv(x[..., None] / 2)
    g = np.log(np.maximum(g, 1e-30))
    log_i = np.mean(loge - g, axis=-1)
    err = np.sum((loge - g - log_i[..., None]) ** 2, axis=-1)
    j = np.unravel_index(np.argmin(err), err.shape)
    return {"i_pu": math.exp(log_i[j]), "x_pu": float(x[j]), "k_pu": float(k[j])}

