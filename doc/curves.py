# ---------------------------------------------------------------------------
# curves.py: the datasheet's curves and core layout, generated PNGs
# ---------------------------------------------------------------------------

import importlib.metadata
import io
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
RUNS = "build/datasheet"
LIMITS = ROOT / "signoff/scirail.limits.toml"
CONFIG = ROOT / "signoff/scirail.toml"
PIN = DOC / "requirements.txt"

# 700 x 450 px
SIZE_IN = (7.0, 4.5)
DPI = 100
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def fail(message):
    print(f"curves.py: {message}", file=sys.stderr)
    sys.exit(1)


def pinned_matplotlib():
    """matplotlib at the versions of doc/requirements.txt, Agg backend."""
    pins = [l.split("#", 1)[0].strip() for l in PIN.read_text().splitlines()]
    pins = [l.split("==") for l in pins if l]
    if not pins or any(len(pin) != 2 for pin in pins):
        fail(f"{PIN.relative_to(ROOT)}: a line is no NAME==VERSION pin")
    for name, version in pins:
        try:
            found = importlib.metadata.version(name)
        except importlib.metadata.PackageNotFoundError:
            fail(f"{name} is missing: pip install -r {PIN.relative_to(ROOT)}")
        if found != version:
            fail(f"{name} {found}, pinned {version}: "
                 f"pip install -r {PIN.relative_to(ROOT)}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9,
                         "axes.grid": True, "grid.alpha": 0.3,
                         "lines.linewidth": 1.2})
    return plt


plt = pinned_matplotlib()


def commit():
    """HEAD, with +changes where a tracked source differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".",
                                ":(exclude)doc/*.png"], cwd=ROOT).returncode
    except (OSError, subprocess.CalledProcessError) as err:
        fail(f"git: {err}")
    return head + ("+changes" if dirty else "")


COMMIT = commit()


def corner_words(name):
    """The corner's conditions, from the locked limits."""
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        fail(f"corner {name} not in {LIMITS.relative_to(ROOT)}")
    c = corners[name]
    return (f"{name}: VIN {c['vdd']:g} V, AUX {c['params']['vaux']:g} V, "
            f"{c['temp']:g} C")


def limit(row):
    """A row of the locked limits, or a project row of the configuration."""
    rows = {}
    for path in (LIMITS, CONFIG):
        rows.update({r["name"]: r for r in tomllib.loads(path.read_text()).get("spec", [])})
    if row not in rows:
        fail(f"row {row} in neither {LIMITS.relative_to(ROOT)} nor {CONFIG.relative_to(ROOT)}")
    return rows[row]


def wave(bench, where, name, columns):
    """A wrdata file of a run: header names, then columns of numbers."""
    path = ROOT / RUNS / bench / "spec" / bench / where / name
    rel = path.relative_to(ROOT)
    if not path.is_file():
        fail(f"{rel} is missing: run make datasheet")
    with path.open() as f:
        header = f.readline().split()
    if header != columns:
        fail(f"{rel}: columns {header}, expected {columns}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        fail(f"{rel}: {err}")
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        fail(f"{rel}: {data.shape[0]} rows of {data.shape[1]} columns")
    return {c: data[:, i] for i, c in enumerate(columns)}


def figure(bench, where, name):
    """A figure that the run printed as `name = number` in its run.log."""
    path = ROOT / RUNS / bench / "spec" / bench / where / "run.log"
    rel = path.relative_to(ROOT)
    if not path.is_file():
        fail(f"{rel} is missing: run make datasheet")
    found = [l.split("=", 1)[1] for l in path.read_text().splitlines()
             if l.split("=", 1)[0].strip() == name and "=" in l]
    if len(found) != 1:
        fail(f"{rel}: {len(found)} lines print {name}")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{rel}: {name} ={found[0]} is no number")


def note(ax, text):
    ax.text(0.98, 0.04, text, transform=ax.transAxes, ha="right", va="bottom",
            fontsize=8, bbox={"facecolor": "white", "edgecolor": "0.7"})


def save(fig, name, run):
    """PNG with a palette (small), its run in the footer and the PNG text."""
    from PIL import Image, PngImagePlugin
    words = f"doc/curves.py from make datasheet ({run}), commit {COMMIT}"
    fig.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    fig.text(0.995, 0.005, words, ha="right", va="bottom", fontsize=6, color="0.4")
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DPI)
    plt.close(fig)
    buf.seek(0)
    image = Image.open(buf).convert("RGB").quantize(colors=128)
    info = PngImagePlugin.PngInfo()
    info.add_text("Title", name)
    info.add_text("Description", f"Generated by {words}")
    info.add_text("Software", "doc/curves.py")
    out = DOC / name
    image.save(out, optimize=True, pnginfo=info)
    print(f"{out.relative_to(ROOT)}: {out.stat().st_size} bytes")


def load_step():
    w = wave("ds_load_step", "tt", "load_step.txt", ["time", "vout", "vg"])
    t = w["time"] * 1e6
    fig, ax = plt.subplots(2, 2, sharex="col", sharey="row", figsize=SIZE_IN,
                           constrained_layout=True)
    for col, (t0, what) in enumerate([(20.0, "2 to 20 mA at 20 us"),
                                      (35.0, "20 to 2 mA at 35 us")]):
        keep = (t >= t0 - 0.3) & (t <= t0 + 1.5)
        ax[0, col].plot(t[keep] - t0, w["vout"][keep], color="C0")
        ax[1, col].plot(t[keep] - t0, w["vg"][keep], color="C3")
        ax[0, col].set_title(what)
        ax[1, col].set_xlabel("time from the edge, us")
    run = ("ds_load_step", "tt")
    note(ax[0, 0], f"undershoot {figure(*run, 'undershoot_mv'):.1f} mV")
    note(ax[0, 1], f"overshoot {figure(*run, 'overshoot_mv'):.1f} mV")
    note(ax[1, 0], f"VG dip {figure(*run, 'vg_dip_mv'):.1f} mV")
    ax[0, 0].set_ylabel("VOUT, V")
    ax[1, 0].set_ylabel("VG, V")
    fig.suptitle(f"Load step 2 to 20 mA and back, 10 ns edges, 200 pF; "
                 f"{corner_words('tt')}", fontsize=9)
    save(fig, "load_step.png", f"{RUNS}/ds_load_step, tt")


def psr():
    row = limit("psr_1mhz")
    fig, ax = plt.subplots(figsize=SIZE_IN, constrained_layout=True)
    for corner, style in [("tt", "-"), ("ss_hot", "--")]:
        for iload, words, colour in [("0.0001", "0.1 mA", "C0"), ("0.002", "2 mA", "C2"),
                                     ("0.02", "20 mA", "C3")]:
            where = f"{corner}_iload_{iload}"
            w = wave("ds_psr", where, "psr.txt", ["frequency", "psrdb"])
            at = figure("ds_psr", where, "psr_1mhz_db")
            ax.semilogx(w["frequency"], w["psrdb"], style, color=colour,
                        label=f"{corner}, {words}: {at:.1f} dB at 1 MHz")
    ax.plot([1e6], [row["min"]], "v", color="k",
            label=f"limit at 1 MHz (20 mA), at least {row['min']:g} dB")
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("PSR, dB")
    ax.legend(loc="lower left", fontsize=7)
    ax.set_title(f"Rejection of VIN ripple, 200 pF; {corner_words('tt')}; "
                 f"{corner_words('ss_hot')}", fontsize=8)
    save(fig, "psr.png", f"{RUNS}/ds_psr, tt and ss_hot")


def loop():
    fig, ax = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN,
                           constrained_layout=True)
    for iload, words, colour in [("0.0001", "0.1 mA", "C0"), ("0.02", "20 mA", "C3")]:
        w = wave("ds_loop", f"tt_iload_{iload}", "loop.txt",
                 ["frequency", "tdb", "tph"])
        pm = figure("ds_loop", f"tt_iload_{iload}", "pm_deg")
        ugf = figure("ds_loop", f"tt_iload_{iload}", "ugf_hz")
        words = f"{words}: crossing {ugf / 1e6:.2f} MHz, phase margin {pm:.1f} deg"
        ax[0].semilogx(w["frequency"], w["tdb"], color=colour, label=words)
        ax[1].semilogx(w["frequency"], w["tph"], color=colour)
    ax[0].axhline(0, color="0.3", lw=0.8)
    ax[1].axhline(-180, color="0.3", lw=0.8)
    ax[1].set_xlim(10, 1e8)
    ax[0].set_ylim(-60, 90)
    ax[1].set_ylim(-300, 20)
    ax[1].set_yticks(range(-270, 1, 90))
    ax[0].set_ylabel("|T|, dB")
    ax[1].set_ylabel("phase of T, deg")
    ax[1].set_xlabel("frequency, Hz")
    ax[0].legend(loc="lower left", fontsize=8)
    ax[0].set_title(f"Loop gain T by Middlebrook injection at the feedback node, "
                    f"200 pF; {corner_words('tt')}")
    save(fig, "loop.png", f"{RUNS}/ds_loop, tt, iload 1e-4 and 2e-2")


def wakeup():
    w = wave("ds_wakeup", "tt", "wakeup.txt", ["time", "en", "vo"])
    t = w["time"] * 1e6
    fig, ax = plt.subplots(2, 2, sharex="col", sharey="row", figsize=SIZE_IN,
                           constrained_layout=True,
                           gridspec_kw={"height_ratios": [1, 3]})
    for col, (t0, what) in enumerate([(1.005, "A: from VOUT at 0 V"),
                                      (13.105, "B: 0.1 us after a 20 mA burst")]):
        keep = (t >= t0 - 0.3) & (t <= t0 + 3.0)
        ax[0, col].plot(t[keep] - t0, w["en"][keep], color="C2")
        ax[1, col].plot(t[keep] - t0, w["vo"][keep], color="C0")
        ax[0, col].set_title(what)
        ax[1, col].set_xlabel("time from EN rising, us")
    for col, part in enumerate("ab"):
        settle = figure("ds_wakeup", "tt", f"t_settle_{part}_us")
        note(ax[1, col], f"within 1 % of final {settle:.3f} us after EN")
    ax[0, 0].set_ylabel("EN, V")
    ax[1, 0].set_ylabel("VOUT, V")
    fig.suptitle(f"Wake-up, 2 mA, 200 pF; {corner_words('tt')}", fontsize=9)
    save(fig, "wakeup.png", f"{RUNS}/ds_wakeup, tt")


def sink():
    w = wave("ds_sink", "tt", "sink.txt", ["time", "en", "vo", "isk"])
    t = w["time"] * 1e6
    fig, ax = plt.subplots(2, 2, sharex="col", figsize=SIZE_IN,
                           constrained_layout=True)
    for col, (t0, what) in enumerate([(20.0, "release, 20 to 2 mA, EN high"),
                                      (35.0, "power-down: EN falls, 20 to 2 mA")]):
        keep = (t >= t0 - 0.05) & (t <= t0 + 0.3)
        ax[0, col].plot(t[keep] - t0, w["vo"][keep], color="C0")
        ax[1, col].plot(t[keep] - t0, w["isk"][keep] * 1e3, color="C3")
        ax[0, col].set_title(what)
        ax[1, col].set_xlabel("time from the edge, us")
    for col, part in enumerate(["release", "powerdown"]):
        over = figure("ds_sink", "tt", f"{part}_overshoot_mv")
        peak = figure("ds_sink", "tt", f"sink_peak_{part}_ma")
        note(ax[0, col], f"overshoot {over:.1f} mV (limit {limit(f'{part}_overshoot')['max']:g})")
        note(ax[1, col], f"sink peak {peak:.1f} mA")
    ax[0, 0].set_ylabel("VOUT, V")
    ax[1, 0].set_ylabel("sink current, mA")
    fig.suptitle(f"Release sink, 200 pF; {corner_words('tt')}", fontsize=9)
    save(fig, "sink.png", f"{RUNS}/ds_sink, tt")


def trimcurve():
    fig, ax = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN,
                           constrained_layout=True,
                           gridspec_kw={"height_ratios": [3, 2]})
    curves = {c: wave("ds_trimcurve", c, "trimcurve.txt", ["code", "vout"])
              for c in CORNERS}
    tt = curves["tt"]["vout"]
    for i, c in enumerate(CORNERS):
        w = curves[c]
        if list(w["code"]) != list(range(16)):
            fail(f"{RUNS}/ds_trimcurve, {c}: codes {list(w['code'])}, not 0 to 15")
        # the curve's means against the printed meas figures (1 uV apart at most)
        apart = figure("ds_trimcurve", c, "curve_less_meas_uv")
        if not apart <= 1.0:
            fail(f"{RUNS}/ds_trimcurve, {c}: curve {apart} uV from the meas figures")
        ax[0].plot(w["code"], w["vout"], "o-", ms=3, color=f"C{i}",
                   label=corner_words(c))
        ax[1].plot(w["code"], (w["vout"] - tt) * 1e3, "o-", ms=3, color=f"C{i}")
    ax[0].set_ylabel("VOUT, V")
    ax[1].set_ylabel("VOUT less tt, mV")
    ax[1].set_xlabel("trim code TRIM[3:0]")
    ax[1].set_xticks(range(16))
    ax[0].legend(loc="upper left", fontsize=7)
    step = max(figure("ds_trimcurve", c, "step_max_pct") for c in CORNERS)
    note(ax[0], f"largest step between codes {step:.3f} % of VOUT at code 8")
    ax[0].set_title("VOUT against trim code, 2 mA, each corner at its own "
                    "supplies and temperature")
    save(fig, "trimcurve.png", f"{RUNS}/ds_trimcurve, tt ss_cold ss_hot ff_hot")


# ds_imon's ten loads in mA, stepped up and held
IMON_LOADS = [0.1, 0.2, 0.3, 0.5, 1, 2, 3, 5, 10, 20]


def imon():
    fig, ax = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN,
                           constrained_layout=True,
                           gridspec_kw={"height_ratios": [3, 2]})
    curves = {c: wave("ds_imon", c, "imon.txt",
                      ["iload_ma", "imon_ua", "gain_error_pct"])
              for c in CORNERS}
    for i, c in enumerate(CORNERS):
        w = curves[c]
        # the loads that the deck held, read through its ammeter (0.1 % apart
        # at most), and each load settled before its reading
        if (len(w["iload_ma"]) != len(IMON_LOADS)
                or not np.allclose(w["iload_ma"], IMON_LOADS, rtol=1e-3, atol=0)):
            fail(f"{RUNS}/ds_imon, {c}: loads {list(w['iload_ma'])}, "
                 f"not {IMON_LOADS} mA")
        drift = figure("ds_imon", c, "imon_drift_max_pct")
        if not drift <= 0.1:
            fail(f"{RUNS}/ds_imon, {c}: IMON drifts {drift} % in a load's "
                 f"last 0.5 us, not settled")
        ax[0].loglog(w["iload_ma"], w["imon_ua"], "o-", ms=3, color=f"C{i}",
                     label=corner_words(c))
        ax[1].semilogx(w["iload_ma"], w["gain_error_pct"], "o-", ms=3,
                       color=f"C{i}")
    ideal = np.array([IMON_LOADS[0], IMON_LOADS[-1]])
    ax[0].loglog(ideal, ideal, "--", color="0.4", lw=0.8,
                 label="ILOAD / 1000")
    ax[1].axhline(0, color="0.3", lw=0.8)
    # symlog: linear within 0.1 %, where 2 to 20 mA lie; the offset's share
    # at the small loads, up to about 10 %, on the log part
    ax[1].set_yscale("symlog", linthresh=0.1, linscale=1.0)
    ax[1].set_ylim(-0.3, 20)
    ax[1].set_yticks([-0.1, 0, 0.1, 1, 10])
    ax[1].set_yticklabels(["-0.1", "0", "0.1", "1", "10"])
    ax[0].set_ylabel("IMON, uA")
    ax[1].set_ylabel("IMON x 1000 / ILOAD - 1, %")
    ax[1].set_xlabel("load, mA")
    ax[1].set_xticks(IMON_LOADS)
    ax[1].set_xticklabels([f"{x:g}" for x in IMON_LOADS])
    ax[0].legend(loc="upper left", fontsize=7)
    gain = max(figure("ds_imon", c, "imon_gain_error_2_20ma_pct") for c in CORNERS)
    offset = max(figure("ds_imon", c, "imon_offset_ua") for c in CORNERS)
    note(ax[0], f"four corners: gain error at most {gain:.3f} % over 2 to 20 mA, "
                f"offset at most {offset * 1e3:.1f} nA at 0.1 mA")
    ax[0].set_title("IMON against load into 20 kOhm and 1 pF, each corner at "
                    "its own supplies and temperature")
    save(fig, "imon.png", f"{RUNS}/ds_imon, tt ss_cold ss_hot ff_hot")


def imon_step():
    w = wave("ds_imon_step", "tt", "imon_step.txt", ["time", "vout", "imon_ua"])
    t = w["time"] * 1e6 - 20.0
    keep = (t >= -0.5) & (t <= 2.0)
    fig, ax = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN,
                           constrained_layout=True)
    ax[0].plot(t[keep], w["vout"][keep], color="C0")
    ax[1].plot(t[keep], w["imon_ua"][keep], color="C3")
    run = ("ds_imon_step", "tt")
    final = figure(*run, "imon_20ma_ua")
    for edge in (0.95 * final, 1.05 * final):
        ax[1].axhline(edge, color="0.4", lw=0.8, ls="--")
    note(ax[0], f"undershoot {figure(*run, 'undershoot_mv'):.1f} mV")
    note(ax[1], f"{figure(*run, 'imon_2ma_ua'):.3f} to {final:.3f} uA, within "
                f"5 % (dashed) {figure(*run, 'imon_settle_us'):.3f} us after the step")
    ax[0].set_ylabel("VOUT, V")
    ax[1].set_ylabel("IMON into 20 kOhm, 1 pF; uA")
    ax[1].set_xlabel("time from the step, us")
    ax[0].set_title(f"IMON through a load step 2 to 20 mA, 10 ns edges, 200 pF; "
                    f"{corner_words('tt')}")
    save(fig, "imon_step.png", f"{RUNS}/ds_imon_step, tt")


# drawn layers, bottom up: GDS layer, name, colour (the kit's layer
# properties), alpha
LAYERS = [
    ((31, 0), "NWell", "#268c6b", 0.15),
    ((1, 0), "Activ", "#00ff00", 0.45),
    ((5, 0), "GatPoly", "#bf4026", 0.7),
    ((8, 0), "Metal1", "#39bfff", 0.35),
    ((10, 0), "Metal2", "#8c8ca6", 0.35),
    ((30, 0), "Metal3", "#d80000", 0.3),
    ((50, 0), "Metal4", "#93e837", 0.3),
    ((67, 0), "Metal5", "#dcd146", 0.35),
    ((36, 0), "MIM", "#268c6b", 0.45),
    ((126, 0), "TopMetal1", "#e0a040", 0.35),
    ((134, 0), "TopMetal2", "#a0a0ff", 0.25),
]


def layout_png(cell, words):
    gds = f"build/layout/{cell}.gds"
    import klayout.db as kdb
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch
    path = ROOT / gds
    if not path.is_file():
        fail(f"{gds} is missing: run make layout")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    um = layout.dbu
    fig, ax = plt.subplots(figsize=SIZE_IN, constrained_layout=True)
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        polys = []
        for poly in region.each():
            hull = poly.resolved_holes() if poly.holes() else poly
            polys.append([(p.x * um, p.y * um) for p in hull.each_point_hull()])
        if not polys:
            continue
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                         alpha=alpha, antialiased=False))
        handles.append(Patch(facecolor=colour, alpha=min(1, alpha + 0.3), label=name))
    if not handles:
        fail(f"{gds}: none of the drawn layers found")
    box = top.dbbox()
    ax.set_xlim(box.left - 2, box.right + 2)
    ax.set_ylim(box.bottom - 16, box.top + 2)
    ax.set_aspect("equal")
    ax.grid(False)
    ax.set_xlabel("x, um")
    ax.set_ylabel("y, um")
    # 50 um scale bar, below the drawing
    x0, y0 = box.left + 5, box.bottom - 10
    ax.plot([x0, x0 + 50], [y0, y0], color="k", lw=2.5)
    ax.text(x0 + 25, y0 + 1.5, "50 um", ha="center", va="bottom", fontsize=8)
    ax.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5),
              fontsize=7, frameon=False)
    ax.set_title(f"scirail {words} as drawn, cell {top.name}: "
                 f"bounding box {box.width():.1f} um x {box.height():.1f} um")
    save(fig, f"{cell}_layout.png", f"make layout, {gds}")


# usage: python3 doc/curves.py   (make datasheet)
if __name__ == "__main__":
    load_step()
    psr()
    loop()
    wakeup()
    sink()
    trimcurve()
    imon()
    imon_step()
    layout_png("core", "core (ea, varbias, buf)")
    layout_png("pass", "pass device with the IMON sense fingers")
