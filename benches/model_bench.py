# ---------------------------------------------------------------------------
# model_bench.py: fit the Verilog-A model, compare it on the step
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from modelfit import (NO_PULLUP, FitError, NoDecay, capacitance, decay_time, ekv, fit_buffer,  # noqa: E402
                      fit_ea, fit_pass, fit_pullup, pullup_tau, slew, vgs_at)

TOP_LEVEL = Path("spice/scirail_ldo.spice")
K_OVER_Q = 8.617333e-5

# load points of the buffer and pass device (A), and their tags in the model card
LOADS = (0.1e-3, 2e-3, 20e-3)
TAGS = ("01", "2", "20")
# pull-up: VOUT drops (V), 1 ns edges, 300 ns apart
DROPS = (0.025, 0.05, 0.1, 0.15, 0.2)
T_DROP0, T_DROP_GAP, T_DROP_HOLD = 0.5e-6, 0.6e-6, 0.3e-6
# TBC: AMPOUT step (V) and its time
AMP_STEP, T_AMP = 0.1, 3.6e-6
# EA slew: FBE steps of -/+ 100 mV, 150 ns long
FBE_STEP, T_RISE, T_FALL, T_PULSE = 0.1, 2e-6, 5e-6, 150e-9
# the record (design review R11): start loads (A) and edges (s), to 20 mA
RECORD_LOADS = (0.1e-3, 0.5e-3, 2e-3, 5e-3)
RECORD_EDGES = (1e-9, 10e-9)
T_RECORD_STEP, T_RECORD_END = 2e-6, 12e-6

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|undefined parameter|unable to find definition|"
                    r"cannot open|unknown model|could not find")

# core alone with the bias block's stand-ins (as in the buffer loop bench), code 8
FIXTURE = """\
VAUX  aux 0 {{vaux}}
VVIN  vin 0 {{vdd}}
VREFI vref_i 0 0.6
VRAMP vramp  0 {{vaux}}
VBST  boost  0 0
IEA ib_ea  0 5u
IBF ib_buf 0 5u
IVB ib_vb  0 5u
VT3  t3  0 {{vaux}}
VT3B t3b 0 0
VT2  t2  0 0
VT2B t2b 0 {{vaux}}
VT1  t1  0 0
VT1B t1b 0 {{vaux}}
VT0  t0  0 0
VT0B t0b 0 {{vaux}}
xcore aux 0 vout fbe vref_i vramp boost vg ampout vbn_boost ib_ea ib_buf ib_vb vg core
* the sense fingers' drain SD at VIN, where imon holds it
xpw vin vg vout 0 vin pass_wired
xfb vout fbt 0 t3 t3b t2 t2b t1 t1b t0 t0b fbtrim
"""

HEAD = """\
* scirail model bench: {what}
.include "{header}"
.include "{netlist}"
.include "{top}"
"""

PASS_DC = HEAD + """\
VVIN vin 0 {{vdd}}
VVG vg 0 DC 2.0
VVOUT vout 0 1.2
* the sense fingers' drain SD at VIN, where imon holds it
xpw vin vg vout 0 vin pass_wired
.control
set wr_singlescale
set wr_vecnames
dc vvg 0.6 2.6 2m
let id = -i(vvin)
wrdata pass_dc.txt id
.endc
.end
"""

PASS_AC = HEAD + """\
VVIN vin 0 {{vdd}}
VVG vg 0 DC {vg} AC 1
VVOUT vout 0 DC 1.2 AC 0
* the sense fingers' drain SD at VIN, where imon holds it
xpw vin vg vout 0 vin pass_wired
.control
set wr_singlescale
set wr_vecnames
* gate current: from VG, all of it; from VOUT, Cgs's share
ac dec 5 1e5 1e6
let igg = abs(imag(i(vvg)))
wrdata pass_cgg.txt igg
alter @vvg[acmag] = 0
alter @vvout[acmag] = 1
ac dec 5 1e5 1e6
let igs = abs(imag(i(vvg)))
wrdata pass_cgs.txt igs
.endc
.end
"""

EA = HEAD + FIXTURE + """\
* main loop held at DC; FBE driven through CDC
LDC fbt fbe 1e6
CDC fbe inj 1
VINJ inj 0 DC 0 AC 1 PWL(0 0 {t_rise} 0 {t_rise_e} {m_step} {t_rise_b} {m_step} {t_rise_c} 0
+ {t_fall} 0 {t_fall_e} {p_step} {t_fall_b} {p_step} {t_fall_c} 0)
IAMP 0 ampout DC 0 AC 0
XCL vout 0 cap_cmim w=36.5u l=36.5u m=100
Bload vout 0 I={iload}*tanh(max(v(vout),0)/50m)
.nodeset v(vout)=1.2 v(fbt)=0.6 v(fbe)=0.6
.control
set wr_singlescale
set wr_vecnames
op
let vout0 = v(vout)
let vg0 = v(vg)
let amp0 = v(ampout)
let fb0 = v(fbt)
wrdata ea_op.txt vout0 vg0 amp0 fb0
ac dec 20 1 1e9
let hre = real(v(ampout) / v(fbe))
let him = imag(v(ampout) / v(fbe))
wrdata ea_ac.txt hre him
alter @vinj[acmag] = 0
alter @iamp[acmag] = 1
ac dec 20 1 1e9
let zre = real(v(ampout))
let zim = imag(v(ampout))
wrdata ea_z.txt zre zim
tran 1n {t_end} 0 2n
let amp = v(ampout)
wrdata ea_tran.txt amp
.endc
.end
"""

BUF = HEAD + FIXTURE.replace("xpw vin vg vout", "xpw vin vgp vout") + """\
* AMPOUT, VG and VOUT forced; VG's source reads the buffer's current
VAMP ampout 0 DC {amp0} PWL(0 {amp0} {t_amp} {amp0} {t_amp_e} {amp1})
VVG vgp 0 DC {vg0} AC 1
VSNS vgp vg 0
VVOUT vout 0 PWL({drops})
VFBE fbe fbt 0
.control
set wr_singlescale
set wr_vecnames
dc vamp {sweep_lo} {sweep_hi} 1m
let ib = -i(vsns)
let vd = v(ampout) - v(vg)
wrdata buf_dc.txt ib vd
ac dec 5 1e6 1e7
let icb = imag(i(vsns))
wrdata buf_ac.txt icb
tran 0.2n {t_end} 0 1n
let ib = -i(vsns)
wrdata buf_tran.txt ib
.endc
.end
"""

# load_step's step, 2 to 20 mA with 10 ns edges, after a start-up
STEP_LOAD = """\
XCL {out} 0 cap_cmim w=36.5u l=36.5u m=100
Vls ls 0 PWL(0 0 20u 0 20.01u 1 35u 1 35.01u 0)
Bload {out} 0 I=(2m+18m*v(ls))*tanh(max(v({out}),0)/50m)
"""

STEP_T = HEAD + """\
.option method=gear reltol=1e-4
VVIN  vin   0 PWL(0 0 0.5u {{vdd}})
VAUX  aux   0 PWL(0 0 0.5u {{vaux}})
VDVDD dvdd  0 PWL(0 0 0.5u {{vdvdd}})
VREF  vref  0 PWL(0 0 0.5u 0.6)
IBIAS 0 ibias PWL(0 0 0.5u 10u)
VEN   en    0 PWL(0 0 1u 0 1.01u {{vdvdd}})
VT3 trim3 0 PWL(0 0 0.5u {{vdvdd}})
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
xldo vin aux dvdd 0 vout vref ibias en trim3 trim2 trim1 trim0 imon scirail_ldo
* IMON pin into the lane's telemetry input
RIMON imon 0 20k
CIMON imon 0 1p
""" + STEP_LOAD.format(out="vout") + """\
.save v(vout) v(xldo.xldo.vg)
.control
set wr_singlescale
set wr_vecnames
tran 1n 50u 0 10n
let vo = v(vout)
let vg = v(xldo.xldo.vg)
wrdata step_t.txt vo vg
.endc
.end
"""

# the model from its operating point, on the same step
STEP_M = HEAD + """\
.option method=gear reltol=1e-4
.model ldo_fit scirail_ldo {params}
VVIN vin 0 {{vdd}}
NLDO vin vout vg amp 0 ldo_fit
""" + STEP_LOAD.format(out="vout") + """\
.nodeset v(vout)={vset} v(vg)={vg0} v(amp)={amp0}
.control
set wr_singlescale
set wr_vecnames
tran 1n 50u 0 10n
let vo = v(vout)
let vgm = v(vg)
wrdata step_m.txt vo vgm
.endc
.end
"""

RECORD = HEAD + """\
.model ldo_fit scirail_ldo {params}
VVINM vinm 0 {{vdd}}
{instances}
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {t_end} 0 1n
wrdata record.txt {vectors}
.endc
.end
"""

RECORD_INSTANCE = """\
N{k} vinm vo{k} vg{k} amp{k} 0 ldo_fit
XCL{k} vo{k} 0 cap_cmim w=36.5u l=36.5u m=100
Vls{k} ls{k} 0 PWL(0 0 {t_step} 0 {t_edge} 1)
Bload{k} vo{k} 0 I=({i0}+{di}*v(ls{k}))*tanh(max(v(vo{k}),0)/50m)
.nodeset v(vo{k})={vset} v(vg{k})={vg} v(amp{k})={amp0}
"""


class BenchFailed(RuntimeError):
    pass


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise BenchFailed(f"no result {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchFailed(f"{path.name}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 1:
        raise BenchFailed(f"{path.name}: {len(names)} names, data shape {data.shape}")
    return {name: data[:, k] for k, name in enumerate(names)}


class Bench:
    def __init__(self, folder: Path, header: Path, netlist: Path, top: Path):
        self.folder, self.header, self.netlist, self.top = folder, header, netlist, top
        self.runs = 0

    def run(self, name: str, text: str, **fields) -> None:
        deck = self.folder / f"{name}.sp"
        deck.write_text(text.format(what=name, header=self.header, netlist=self.netlist, top=self.top,
                                    **fields))
        log = self.folder / f"{name}.log"
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        self.runs += 1
        printed = (log.read_text(errors="replace") if log.is_file() else "") + done.stdout + done.stderr
        bad = FAILED.search(printed)
        if done.returncode != 0 or bad:
            why = bad.group(0) if bad else f"exit status {done.returncode}"
            raise BenchFailed(f"{name}: ngspice: {why} (see {log.name})")


def pwl(points) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def drop_train(vout: float) -> tuple[str, list[float]]:
    points, starts = [(0.0, vout)], []
    for k, dv in enumerate(DROPS):
        t = T_DROP0 + k * T_DROP_GAP
        starts.append(t)
        points += [(t, vout), (t + 1e-9, vout - dv), (t + T_DROP_HOLD, vout - dv),
                   (t + T_DROP_HOLD + 1e-9, vout)]
    return pwl(points), starts


def value_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


def window(t, v, start, stop) -> tuple[np.ndarray, np.ndarray]:
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchFailed(f"fewer than two points between {start:g} and {stop:g} s")
    return t[inside], v[inside]


def window_min(t, v, start, stop) -> float:
    return float(window(t, v, start, stop)[1].min())


def window_mean(t, v, start, stop) -> float:
    tt, vv = window(t, v, start, stop)
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (tt[-1] - tt[0]))


def milliamps(current: float) -> str:
    return f"{current * 1e3:g}ma".replace(".", "p")


def model_card(p: dict[str, float]) -> str:
    return "(" + " ".join(f"{k}={v:.8g}" for k, v in p.items()) + ")"


def characterise(bench: Bench, temp: float) -> tuple[dict[str, float], dict[str, float]]:
    """Block simulations and fits: the model card, and the operating point at 2 mA."""
    ut = K_OVER_Q * (temp + 273.15)
    p: dict[str, float] = {}

    # pass device
    bench.run("pass_dc", PASS_DC)
    dc = read_wrdata(bench.folder / "pass_dc.txt")
    vgs, ids = dc["v-sweep"] - 1.2, dc["id"]
    p.update(fit_pass(vgs, ids, ut))
    # VG at each load point, VOUT at 1.2 V
    vg_at = {load: 1.2 + vgs_at(vgs, ids, load) for load in LOADS}
    for load, tag in zip(LOADS, TAGS):
        bench.run("pass_ac", PASS_AC, vg=f"{vg_at[load]:.6f}")
        gg = read_wrdata(bench.folder / "pass_cgg.txt")
        gs = read_wrdata(bench.folder / "pass_cgs.txt")
        cgs = capacitance(gs["frequency"], gs["igs"])
        total = capacitance(gg["frequency"], gg["igg"])
        if not 0 < cgs < total:
            raise FitError(f"pass device at {load:g} A: Cgs {cgs:g} F against {total:g} F in all")
        p[f"cgs{tag}"], p[f"cgx{tag}"] = cgs, total - cgs

    # error amplifier, FBE to AMPOUT, at 2 mA
    t_end = T_FALL + 2 * T_PULSE
    bench.run("ea", EA, iload="2m", t_rise=T_RISE, t_rise_e=T_RISE + 1e-9, t_rise_b=T_RISE + T_PULSE,
              t_rise_c=T_RISE + T_PULSE + 1e-9, t_fall=T_FALL, t_fall_e=T_FALL + 1e-9,
              t_fall_b=T_FALL + T_PULSE, t_fall_c=T_FALL + T_PULSE + 1e-9, m_step=-FBE_STEP,
              p_step=FBE_STEP, t_end=t_end)
    op = read_wrdata(bench.folder / "ea_op.txt")
    vset, vg0, amp0, fb0 = (float(op[k][0]) for k in ("vout0", "vg0", "amp0", "fb0"))
    ac = read_wrdata(bench.folder / "ea_ac.txt")
    z = read_wrdata(bench.folder / "ea_z.txt")
    ea = fit_ea(ac["frequency"], ac["hre"], ac["him"], z["frequency"], z["zre"], z["zim"])
    tr = read_wrdata(bench.folder / "ea_tran.txt")
    rise = slew(tr["time"], tr["amp"], T_RISE, T_RISE + T_PULSE)
    fall = slew(tr["time"], tr["amp"], T_FALL, T_FALL + T_PULSE)
    if rise <= 0 or fall >= 0:
        raise FitError(f"EA slews of the wrong sign: {rise:g}, {fall:g} V/s")
    p.update(vset=vset, beta=fb0 / vset, gm_ea=ea["gm_ea"], r_ea=ea["r_ea"], c_amp=ea["c_amp"],
             isrc_ea=rise * ea["c_amp"], isnk_ea=-fall * ea["c_amp"], vamp0=amp0)
    extra = {"vg0": vg0, "amp0": amp0, "a0_ea": ea["a0_ea"], "gbw_ea": ea["gbw_ea"],
             "sr_rise": rise, "sr_fall": fall}

    # buffer and pull-up at each load point: AMPOUT, VG and VOUT forced
    drops, starts = drop_train(1.2)
    for load, tag in zip(LOADS, TAGS):
        vg = vg_at[load]
        amp = vg - (vg0 - amp0)
        bench.run(f"buf{tag}", BUF, amp0=f"{amp:.6f}", amp1=f"{amp + AMP_STEP:.6f}", vg0=f"{vg:.6f}",
                  t_amp=T_AMP, t_amp_e=T_AMP + 1e-9, drops=drops, sweep_lo=f"{vg - 0.5:.4f}",
                  sweep_hi=f"{vg + 0.5:.4f}", t_end=T_AMP + 0.4e-6)
        dc = read_wrdata(bench.folder / "buf_dc.txt")
        b = fit_buffer(dc["vd"], dc["ib"])
        tr = read_wrdata(bench.folder / "buf_tran.txt")
        t, ib = tr["time"], tr["ib"]
        base = [value_at(t, ib, s - 10e-9) for s in starts]
        excess = np.array([value_at(t, ib, s + 3e-9) - b0 for s, b0 in zip(starts, base)])
        first = (t >= starts[0]) & (t <= starts[0] + T_DROP_HOLD)
        tau = pullup_tau(t[first] - starts[0], ib[first] - base[0], 5e-9, 80e-9)
        if tau > 0:
            pu = fit_pullup(np.array(DROPS) * math.exp(-2.5e-9 / tau), excess)
        else:
            pu = dict(NO_PULLUP)
        p.update({f"gm_b{tag}": b["gm_b"], f"isrc_b{tag}": b["isrc_b"], f"isnk_b{tag}": b["isnk_b"]})
        p.update({f"tau_ft{tag}": tau, f"i_pu{tag}": pu["i_pu"], f"x_pu{tag}": pu["x_pu"],
                  f"k_pu{tag}": pu["k_pu"]})
        if tag == "2":
            cb = read_wrdata(bench.folder / "buf_ac.txt")
            p["c_b"] = max(capacitance(cb["frequency"], cb["icb"]), 0.0)
            p["vos_b"] = vg0 - amp0
            static = float(np.interp(amp + AMP_STEP - vg, dc["vd"], dc["ib"]))
            kick = value_at(t, ib, T_AMP + 3e-9)
            p["k_tbc"] = max(kick / static - 1, 0.0) / AMP_STEP if static > 0 else 0.0
            after = (t >= T_AMP + 3e-9) & (t <= T_AMP + 0.3e-6)
            try:
                p["tau_tbc"] = decay_time(t[after] - T_AMP, ib[after] - static, 3e-9, 0.3e-6)
            except NoDecay:
                p["tau_tbc"] = 50e-9  # the card's default
            extra.update(pullup_excess_ua=excess * 1e6, vos_buf=b["vos_b"])
    return p, extra


def dips(t, vout, vg, t_step=20e-6, t_release=35e-6) -> tuple[float, float]:
    vpre = window_mean(t, vout, t_step - 1e-6, t_step)
    gpre = window_mean(t, vg, t_step - 1e-6, t_step)
    return ((vpre - window_min(t, vout, t_step, t_release)) * 1e3,
            (gpre - window_min(t, vg, t_step, t_release)) * 1e3)


def main() -> int:
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = (Path(env[k]).resolve() for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    top = TOP_LEVEL.resolve()
    for path in (header, netlist, top):
        if not path.is_file():
            print(f"model bench: no file {path}", file=sys.stderr)
            return 2
    temp = float(env["SIGNOFF_TEMP"])
    bench = Bench(folder, header, netlist, top)
    try:
        p, extra = characterise(bench, temp)
        card = model_card(p)
        (folder / "model_card.txt").write_text(card + "\n")
        bench.run("step_t", STEP_T)
        s = read_wrdata(folder / "step_t.txt")
        u_tr, d_tr = dips(s["time"], s["vo"], s["vg"])
        bench.run("step_m", STEP_M, params=card, vset=f"{p['vset']:.6f}", vg0=f"{extra['vg0']:.6f}",
                  amp0=f"{extra['amp0']:.6f}")
        s = read_wrdata(folder / "step_m.txt")
        u_mod, d_mod = dips(s["time"], s["vo"], s["vgm"])

        instances, vectors, cases = [], [], []
        curve = _pass_curve(p)
        for i0 in RECORD_LOADS:
            vg = p["vset"] + vgs_at(*curve, i0)
            for edge in RECORD_EDGES:
                k = len(cases)
                instances.append(RECORD_INSTANCE.format(k=k, t_step=T_RECORD_STEP, t_edge=T_RECORD_STEP + edge,
                                                        i0=i0, di=20e-3 - i0, vset=p["vset"], vg=vg,
                                                        amp0=vg - p["vos_b"]))
                vectors.append(f"v(vo{k})")
                cases.append((i0, edge))
        bench.run("record", RECORD, params=card, instances="\n".join(instances), t_end=T_RECORD_END,
                  vectors=" ".join(vectors))
        r = read_wrdata(folder / "record.txt")
        record = []
        for k, (i0, edge) in enumerate(cases):
            v = r[f"v(vo{k})"]
            pre = window_mean(r["time"], v, T_RECORD_STEP - 0.5e-6, T_RECORD_STEP)
            record.append(((pre - window_min(r["time"], v, T_RECORD_STEP, T_RECORD_END)) * 1e3, i0, edge))
    except (BenchFailed, FitError, KeyError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1

    worst = max(record)
    figures = [
        ("undershoot_error_pct", abs(u_mod / u_tr - 1) * 100),
        ("undershoot_model_mv", u_mod), ("undershoot_transistors_mv", u_tr),
        ("vg_dip_model_mv", d_mod), ("vg_dip_transistors_mv", d_tr),
        ("worst_undershoot_mv", worst[0]),
    ]
    figures += [(f"undershoot_{milliamps(i0)}_{edge * 1e9:g}ns_mv", u) for u, i0, edge in record]
    figures += [("ea_gain_db", 20 * math.log10(extra["a0_ea"])), ("ea_gbw_mhz", extra["gbw_ea"] / 1e6),
                ("ea_slew_rise_v_per_us", extra["sr_rise"] / 1e6), ("ea_slew_fall_v_per_us", extra["sr_fall"] / 1e6),
                ("c_amp_pf", p["c_amp"] * 1e12)]
    for load, tag in zip(LOADS, TAGS):
        name = milliamps(load)
        figures += [(f"cgs_{name}_pf", p[f"cgs{tag}"] * 1e12), (f"cgx_{name}_pf", p[f"cgx{tag}"] * 1e12),
                    (f"buf_gm_{name}_ms", p[f"gm_b{tag}"] * 1e3), (f"buf_source_{name}_ua", p[f"isrc_b{tag}"] * 1e6),
                    (f"pullup_tau_{name}_ns", p[f"tau_ft{tag}"] * 1e9)]
    figures += [("buf_sink_2ma_ua", p["isnk_b2"] * 1e6),
                ("pullup_150mv_ua", float(extra["pullup_excess_ua"][3])), ("tbc_gain_per_v", p["k_tbc"]),
                ("simulations", bench.runs)]
    print(f"model bench: corner {env.get('SIGNOFF_CORNER', '?')}, worst of the record: "
          f"{worst[1] * 1e3:g} mA to 20 mA, {worst[2] * 1e9:g} ns edges; model card model_card.txt", flush=True)
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def _pass_curve(p: dict[str, float]) -> tuple[np.ndarray, np.ndarray]:
    v = np.arange(0.0, 2.0, 1e-3)
    return v, p["is_p"] * ekv((v - p["vt_p"]) / (2 * p["n_p"] * p["ut_p"]))


if __name__ == "__main__":
    sys.exit(main())
