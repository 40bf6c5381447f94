# ---------------------------------------------------------------------------
# trim_bench.py: trim one part, hold its code over 24 conditions
# ---------------------------------------------------------------------------

from __future__ import annotations

import ctypes
import ctypes.util
import itertools
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import MID_CODE, TARGET, TrimError, trim  # noqa: E402

TOP_LEVEL = Path("spice/scirail_ldo.spice")  # relative to the repository root
OP_HINTS = Path("benches/op_hints.inc")      # the same, generated (make op-hints)

# trim condition
TRIM_CONDITION = {"vin": 1.5, "aux": 3.3, "dvdd": 1.2, "temp": 27.0, "iload": 2e-3}
# held conditions: 3 x 2 x 2 x 2 = 24 readings
HOLD_VIN = (1.4, 1.6)
HOLD_AUX = (3.0, 3.6)
HOLD_TEMP = (-40.0, 27.0, 105.0)
HOLD_ILOAD = (0.1e-3, 20e-3)
HOLD_DVDD = 1.2
HELD_CONDITIONS = tuple(itertools.product(HOLD_TEMP, HOLD_VIN, HOLD_AUX, HOLD_ILOAD))
# (VIN, AUX, load) in reading order, one transient a temperature, from the
# trim condition at the kept code. The load only steps up after the first
# step: the NMOS follower cannot sink, so after a step down VOUT falls only
# through the load and the divider into 200 pF (about 0.5 mV/us at 0.1 mA).
# AUX steps up only at 20 mA: 3.0 to 3.6 V in 1 us at 0.1 mA threw VOUT
# 150 mV up, then 100 mV down (-40 C, tt).
READING_ORDER = ((1.4, 3.6, 0.1e-3), (1.6, 3.6, 0.1e-3), (1.6, 3.0, 0.1e-3), (1.4, 3.0, 0.1e-3),
                 (1.4, 3.0, 20e-3), (1.6, 3.0, 20e-3), (1.6, 3.6, 20e-3), (1.4, 3.6, 20e-3))
# IMON: the pin's resistor (IMON = v(imon) / RIMON), the ratio, and the added
# reading at 27 C, the trim condition's supplies and the kept code, a step up
# from 2 mA
RIMON = 20e3
IMON_RATIO = 1000
IMON_ILOAD = 10e-3

# times (s)
T_RAMP = 1e-6     # cold start: supplies, VREF, IBIAS, EN and TRIM rise from 0 V
T_START = 20e-6   # cold start to the end of its reading, or to its first step
# Starts from the operating point at full supplies: to the end of the first
# reading, where the reading window and the settling window before it fit. A
# cold start cost 1200 to 1400 points, most in its first 2 us, and 10 to 16 s
# (three a part, 40 of its 62 s; tt); an operating point 0.2 to 1 s. Both
# read VOUT within 0.1 uV (tt: 27 C at 2 mA, -40 and 105 C at 0.1 mA).
T_OP_START = 3e-6
T_QUIET = 0.2e-6  # end of a reading to the next step's start
T_EDGE = 1e-6     # step of VIN, AUX or load
HOLD = 7e-6       # start of a step to the end of its reading
# the same where AUX or the load falls: VOUT moves again 4 to 10 us after AUX
# falls. Where AUX rises at 20 mA, VOUT 5 us after the step's start read
# within 0.4 uV of its value at 14 us (tt, -40, 27 and 105 C), so HOLD.
HOLD_FALL = 14e-6
WINDOW = 1e-6     # VOUT, IMON and the load current averaged over the last WINDOW of a hold
EARLIER = 2e-6    # settling: against the window this much earlier
T_STEP = 100e-9   # ngspice's print step
T_MAX = 250e-9    # ngspice's largest step; 100 ns: readings within 1 uV, 40 % more points (tt, -40 C)
# largest step of each try; a stalled transient runs again from its start
RETRY_T_MAX = (T_MAX, 10e-9, 2e-9)

# Transients. Each reading of the trim is the start of its own transient, the
# code applied from its start; the held readings are one transient a
# temperature, its steps scheduled before it starts (PWL set points, with
# their breakpoints: F5) and read after it ends. No transient is halted and
# resumed: set points altered while halted stalled (design failures, F16),
# and so did a resume far from the deck's nodesets ('timestep too small' at
# node ibias; tt, AUX 3.6 V, no set point altered; it ran on in a deck
# without them).
# The operating point of the trim condition comes from the op-hints
# nodesets, at the branch of the trim condition's AUX; the part's deck then
# carries the part's own state there as nodesets (from op-hints nodesets an
# operating point at ff_hot, -40 C failed after 85 s; from the part's own
# 27 C state it took 0.8 s; with none, 6 s at tt).
# the nodesets' set points of VOUT and IBIAS, as the loop deck's
OP_HINTS_EXTRA = ".nodeset v(vout)=1.2 v(ibias)=0.81"
# an operating point farther than this from 1.20 V is another DC state (off
# or clamped, design failures, F8), and the transient starts cold instead:
# the trim range is about 6 % each way
OP_START_BAND = 0.10
# The part's nodesets are those of the code at hand: from code 8's state at
# the trim condition, a true and complement pair of each level-shifted TRIM
# bit (its output and its latch) swapped where the code's bit differs, the
# bit's DVDD-domain inverter output mirrored about DVDD; one deck a code
# (ss_cold: the operating point at code 7 took 29 s from code 8's nodesets
# and read VOUT 18 uV above the cold start's, another DC state; 0.9 s from
# these, within 1 uV of the cold start's; 4.3 s at code 8 with none on the
# bit nets)
BIT_PAIRS = ("xldo.xldo.t{k}", "xldo.xldo.t{k}b"), ("xldo.xldo.xlshift.q_{k}", "xldo.xldo.xlshift.qb_{k}")
BIT_INVERTER = "xldo.xldo.xlshift.inb_{k}"
# nodes of the bench's own sources: no nodesets
DRIVEN = re.compile(r"vin|aux|dvdd|vref|ramp|ramp_c|cold|trim[0-3]|t[0-3]|\w+_s")

# 200 pF of cap_cmim at 1.5 fF/um2: 100 units of 36.515 um x 36.515 um (2.000 pF each)
LOAD_CAP = "XCL vout 0 cap_cmim w=36.515e-6 l=36.515e-6 m=100"

# set points: PWL (VIN, AUX, DVDD, load) or DC (TRIM bits), altered before a transient starts
SCHEDULED = ("vin", "aux", "dvdd", "iload")
BITS = ("t3", "t2", "t1", "t0")

DECK = """\
* scirail trim bench: one part, trimmed at 27 C and held over supply, temperature and load
.include "{header}"
.include "{netlist}"
.include "{top}"
.option method=gear reltol=1e-4

* cold start (VCOLD 1) or start from the operating point at full supplies
* (VCOLD 0); the ramp's corners come from its PWL, with breakpoints (F5)
VRAMP ramp_c 0 PWL(0 0 {t_ramp} 1)
VCOLD cold 0 DC 1
BRAMP ramp 0 V=1-v(cold)*(1-v(ramp_c))
* set points, each transient's steps in their PWL
{set_points}
BVIN vin 0 V=v(ramp)*v(vin_s)
BAUX aux 0 V=v(ramp)*v(aux_s)
BDVDD dvdd 0 V=v(ramp)*v(dvdd_s)
BVREF vref 0 V=0.6*v(ramp)
* 10 uA into the IBIAS pin
BIBIAS 0 ibias I=10u*v(ramp)
* TRIM3..0 at DVDD or 0; EN tied to DVDD
BTRIM3 trim3 0 V=v(dvdd)*v(t3)
BTRIM2 trim2 0 V=v(dvdd)*v(t2)
BTRIM1 trim1 0 V=v(dvdd)*v(t1)
BTRIM0 trim0 0 V=v(dvdd)*v(t0)

xldo vin aux dvdd 0 vout vref ibias dvdd trim3 trim2 trim1 trim0 imon scirail_ldo
* IMON pin into the lane's telemetry input, 20 kOhm and 1 pF to VSS
RIMON imon 0 {rimon:g}
CIMON imon 0 1p

* 200 pF cap_cmim; a load with compliance: the set point near 1.2 V, zero at
* 0 V; VSENSE reads the current it draws
{load_cap}
VSENSE vout vload DC 0
Bload vload 0 I=v(iload_s)*tanh(max(v(vout),0)/50m)

{nodesets}
{save}
.end
"""

# ngspice messages that make a reading worthless
FAILED = re.compile(r"(?im)^\s*(std(out|err)\s+)?(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|unable to open|undefined parameter|"
                    r"too (few|many) parameters for subcircuit|unable to find definition")


class SimulationFailed(RuntimeError):
    pass


class Stalled(SimulationFailed):
    pass


class Setting(NamedTuple):
    code: int
    vin: float
    aux: float
    dvdd: float
    iload: float

    def values(self) -> dict[str, float]:
        bits = {f"t{bit}": float((self.code >> bit) & 1) for bit in range(4)}
        return {"vin": self.vin, "aux": self.aux, "dvdd": self.dvdd, "iload": self.iload, **bits}


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """libngspice: commands in, text to a log, vectors out."""

    def __init__(self, log_path: Path):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.lib = ctypes.CDLL(name)
        self.log = open(log_path, "w", buffering=1)
        self.text: list[str] = []
        self.exited = False
        # the callbacks must outlive the library's use of them
        self._callbacks = (_SEND_CHAR(self._char), _SEND_STAT(lambda *_: 0), _EXIT(self._exit),
                           _BG_RUNNING(lambda *_: 0))
        self.lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                          _BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                              self._callbacks[3], None)

    def _char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        self.text.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.log.write(f"ngspice asked to exit with status {status}\n")
        return 0

    def command(self, line: str) -> str:
        """Run one command; return what ngspice printed; raise on an error message."""
        self.text = []
        self.log.write(f"> {line}\n")
        status = self.lib.ngSpice_Command(line.encode())
        printed = "\n".join(self.text)
        bad = FAILED.search(printed)
        if status != 0 or self.exited or bad:
            if bad:
                start = printed.rfind("\n", 0, bad.start()) + 1
                end = printed.find("\n", bad.end())
                why = printed[start:end if end >= 0 else None].strip()[:200]
            else:
                why = f"status {status}" if status else "ngspice exited"
            kind = Stalled if "timestep too small" in why.lower() else SimulationFailed
            raise kind(f"'{line}' failed: {why}")
        return printed

    def vector(self, name: str) -> np.ndarray:
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SimulationFailed(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(info.contents.v_length,)).copy()

    def vector_names(self) -> list[str]:
        """The names of the current plot's vectors."""
        plot = self.lib.ngSpice_CurPlot()
        names = self.lib.ngSpice_AllVecs(plot) if plot else None
        if not names:
            raise SimulationFailed("no current plot")
        found = []
        for index in itertools.count():
            if index > 1_000_000:
                raise SimulationFailed("the plot's name list does not end")
            if not names[index]:
                return found
            found.append(names[index].decode())
        raise AssertionError("unreachable")


def op_hints(aux: float) -> str:
    """The op-hints nodesets at the branch of this AUX, as .nodeset lines."""
    text = re.sub(r"\n\+", " ", OP_HINTS.read_text())
    body = " ".join(line.removeprefix(".nodeset") for line in text.splitlines() if line.startswith(".nodeset"))
    form = re.compile(r"v\(([^()\s]+)\)=\{vaux<([\d.]+) \? (\S+) : vaux>([\d.]+) \? (\S+) : ([^\s}]+)\}")
    chosen = []
    for m in form.finditer(body):
        name, low, v_low, high, v_high, v_mid = m.groups()
        value = v_low if aux < float(low) else v_high if aux > float(high) else v_mid
        chosen.append(f".nodeset v({name})={value}")
    rest = form.sub("", body).strip()
    if rest:
        raise SimulationFailed(f"{OP_HINTS}: an entry not of the op-hints form: {rest[:80]}")
    if len(chosen) < 50:
        raise SimulationFailed(f"{OP_HINTS}: only {len(chosen)} nodesets")
    return "\n".join(chosen + [OP_HINTS_EXTRA])


def start_up_file(ng: Ngspice) -> None:
    """The sign-off's start-up file, line by line (libngspice does not read it itself);
    without one, one thread and the kit's OSDI models."""
    user_dir = os.environ.get("SPICE_USERINIT_DIR")
    init = Path(user_dir) / ".spiceinit" if user_dir else None
    if init and init.is_file():
        lines = [line.strip() for line in init.read_text().splitlines()]
        lines = [line for line in lines if line and not line.startswith("*")]
    else:
        folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = [f"osdi '{path}'" for path in sorted(folder.glob("*.osdi"))]
    for line in ["set num_threads=1", *lines, "set num_threads=1"]:
        ng.command(line)


def window_mean(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Time average over [start, stop] (the transient's steps are uneven)."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationFailed(f"fewer than two points between {start:g} and {stop:g} s")
    t, v = time[inside], values[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


class Reading(NamedTuple):
    vout: float   # V
    imon: float   # A, v(imon) / RIMON
    iload: float  # A, through VSENSE
    drift: float  # VOUT against the window EARLIER before, % of 1.20 V


def hold(before: Setting, after: Setting) -> float:
    return HOLD_FALL if after.aux < before.aux or after.iload < before.iload else HOLD


def read_at(ng: Ngspice, t_end: float) -> Reading:
    """VOUT, IMON and the load current over the WINDOW before t_end; VOUT's
    settling against the window EARLIER before."""
    time = ng.vector("time")
    traces = {name: ng.vector(name) for name in ("v(vout)", "v(imon)", "i(vsense)")}
    for name, values in traces.items():
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise SimulationFailed(f"{name} is not a trace of finite values")
    vout = traces["v(vout)"]
    if np.max(np.abs(vout)) > 10:
        raise SimulationFailed(f"VOUT is not a physical voltage (largest {np.max(np.abs(vout)):g} V)")
    start = t_end - WINDOW

    def mean(values, at=start):
        return window_mean(time, values, at, at + WINDOW)

    value = mean(vout)
    drift = abs(value - mean(vout, start - EARLIER)) / TARGET * 100
    return Reading(value, mean(traces["v(imon)"]) / RIMON, mean(traces["i(vsense)"]), drift)


def started(ng: Ngspice) -> bool:
    """A transient with time points: not an operating point that failed."""
    try:
        return len(ng.vector("time")) > 1
    except SimulationFailed:
        return False


def set_up(ng: Ngspice, temp: float, first: Setting, steps: list[Setting], cold: bool) -> list[float]:
    """Temperature, start, code and the scheduled steps of a new transient;
    gives the end of each reading: the start's where there are no steps,
    each step's otherwise."""
    ng.command("destroy all")
    ng.command(f"option temp={temp:g}")
    ng.command(f"alter vcold dc={int(cold)}")
    for name in BITS:
        ng.command(f"alter v{name} dc={first.values()[name]:g}")
    t_end = T_START if cold else T_OP_START
    ends = [] if steps else [t_end]
    corners = {name: [(0.0, first.values()[name])] for name in SCHEDULED}
    previous = first
    for setting in steps:
        if setting.code != first.code:
            raise SimulationFailed("a scheduled step changes the code")
        t_step = t_end + T_QUIET
        for name in SCHEDULED:
            was, now = previous.values()[name], setting.values()[name]
            if now != was:
                corners[name] += [(t_step, was), (t_step + T_EDGE, now)]
        t_end = t_step + hold(previous, setting)
        ends.append(t_end)
        previous = setting
    for name, points in corners.items():
        text = " ".join(f"{t:.12g} {v:.12g}" for t, v in points + [(t_end + 1.0, points[-1][1])])
        ng.command(f"alter @v{name}_s[pwl] = [ {text} ]")
    return ends


class Bench:
    def __init__(self, ng: Ngspice, write, state: dict[str, float] | None, state_code: int):
        self.ng = ng
        self.write = write  # write(name, nodesets) gives the path of a deck
        self.state, self.state_code = state, state_code
        self.op_starts = state is not None
        self.deck_code: int | None = None
        self.count = 0
        self.unsettled_max_pct = 0.0
        self.retries = 0
        self.cold_starts = 0

    def run(self, temp: float, first: Setting, steps: list[Setting], t_max: float,
            cold: bool = False) -> list[Reading]:
        """One transient from the first setting through the scheduled steps:
        from the operating point, or cold where there is none, or where it is
        not the regulating state."""
        cold = cold or not self.op_starts
        self.deck(first.code)
        ends = set_up(self.ng, temp, first, steps, cold)
        try:
            self.ng.command(f"tran {T_STEP:g} {ends[-1]:.12g} 0 {t_max:g}")
        except SimulationFailed as failure:
            if cold or started(self.ng):
                raise
            print(f"start at {temp:+g} C: no operating point ({failure}); a cold start instead", flush=True)
            return self.run(temp, first, steps, t_max, cold=True)
        time, vout = self.ng.vector("time"), self.ng.vector("v(vout)")
        if abs(time[-1] - ends[-1]) > 1e-12:
            raise SimulationFailed(f"the transient ended at {time[-1]:g} s, not at {ends[-1]:g} s")
        if not cold and abs(vout[0] / TARGET - 1) > OP_START_BAND:
            print(f"start at {temp:+g} C: operating point with VOUT {vout[0]:.4f} V, not the "
                  f"regulating state; a cold start instead", flush=True)
            return self.run(temp, first, steps, t_max, cold=True)
        self.cold_starts += cold
        readings = []
        for setting, t_end in zip(steps or [first], ends):
            reading = read_at(self.ng, t_end)
            start = "cold start" if cold else "operating point"
            print(f"reading: code {setting.code:2d}, VIN {setting.vin:.2f} V, AUX {setting.aux:.2f} V, "
                  f"DVDD {setting.dvdd:.2f} V, {temp:+5.0f} C, load {setting.iload * 1e3:5.2f} mA: "
                  f"VOUT {reading.vout:.6f} V ({(reading.vout / TARGET - 1) * 100:+.3f} %), "
                  f"settling {reading.drift:.4f} %, IMON {reading.imon * 1e6:.4f} uA, "
                  f"load read {reading.iload * 1e3:.5f} mA, t {t_end * 1e6:.1f} us from {start}",
                  flush=True)
            readings.append(reading)
        return readings

    def deck(self, code: int) -> None:
        """The part's deck with this code's nodesets, or with none."""
        if self.deck_code is not None and (code == self.deck_code or not self.op_starts):
            return
        if self.deck_code is not None:
            self.ng.command("remcirc")
        sets = nodesets(self.state, self.state_code, code) if self.op_starts else ""
        self.ng.command(f"source {self.write(f'trim_{code}.sp' if self.op_starts else 'trim.sp', sets)}")
        self.deck_code = code

    def tries(self, temp: float, body):
        """body(t_max) with each largest step until one runs without a stall;
        its readings count only then."""
        for attempt, t_max in enumerate(RETRY_T_MAX):
            try:
                readings = body(t_max)
            except Stalled:
                if attempt == len(RETRY_T_MAX) - 1:
                    raise
                self.retries += 1
                print(f"transient at {temp:g} C stalled; again from its start with a largest step "
                      f"of {RETRY_T_MAX[attempt + 1]:g} s", flush=True)
                continue
            self.count += len(readings)
            self.unsettled_max_pct = max([self.unsettled_max_pct] + [r.drift for r in readings])
            return readings
        raise AssertionError("unreachable")

    def one(self, temp: float, setting: Setting) -> Reading:
        """One reading, at the start of its own transient."""
        return self.tries(temp, lambda t_max: self.run(temp, setting, [], t_max))[0]

    def held_at(self, temp: float, code: int) -> dict[tuple, Reading]:
        """The held readings at one temperature: from the trim condition at
        the kept code, each step of READING_ORDER scheduled, one transient."""
        c = TRIM_CONDITION
        first = Setting(code, c["vin"], c["aux"], HOLD_DVDD, c["iload"])
        steps = [Setting(code, vin, aux, HOLD_DVDD, iload) for vin, aux, iload in READING_ORDER]
        readings = self.tries(temp, lambda t_max: self.run(temp, first, steps, t_max))
        return {(temp, s.vin, s.aux, s.iload): r for s, r in zip(steps, readings)}


def part_state(ng: Ngspice, setting: Setting, temp: float) -> dict[str, float]:
    """The operating point at this setting: every node but the bench's own
    sources and the devices' internal nodes."""
    set_up(ng, temp, setting, [], cold=False)
    ng.command("op")
    state = {}
    for name in ng.vector_names():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or "(" in node or node in ("time", "v-sweep") or DRIVEN.fullmatch(node):
            continue
        state[node] = float(ng.vector(name)[-1])
    if "vout" not in state or len(state) < 50:
        raise SimulationFailed(f"the operating point holds {len(state)} nodes")
    print(f"operating point at {temp:+g} C, code {setting.code}, {setting.iload * 1e3:g} mA: "
          f"VOUT {state['vout']:.6f} V, {len(state)} nodes kept as nodesets", flush=True)
    return state


def nodesets(state: dict[str, float], state_code: int, code: int) -> str:
    """The state's nodesets, its TRIM bit nets set to this code's bits."""
    state = dict(state)
    for k in range(4):
        if (code >> k) & 1 == (state_code >> k) & 1:
            continue
        names = [name.format(k=k) for pair in BIT_PAIRS for name in pair] + [BIT_INVERTER.format(k=k)]
        missing = [name for name in names if name not in state]
        if missing:
            raise SimulationFailed(f"no TRIM bit net {missing[0]} in the operating point")
        for true, complement in BIT_PAIRS:
            a, b = true.format(k=k), complement.format(k=k)
            state[a], state[b] = state[b], state[a]
        state[BIT_INVERTER.format(k=k)] = HOLD_DVDD - state[BIT_INVERTER.format(k=k)]
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(state.items()))


# environment, from the sign-off: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_CORNER, SIGNOFF_SEED, SPICE_USERINIT_DIR; started in the repository root
def main() -> int:
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    top = TOP_LEVEL.resolve()
    for path in (header, netlist, top, OP_HINTS):
        if not path.is_file():
            print(f"trim bench: no file {path}", file=sys.stderr)
            return 2
    c = TRIM_CONDITION
    mid = Setting(MID_CODE, c["vin"], c["aux"], c["dvdd"], c["iload"])
    values = mid.values()
    set_points = "\n".join([f"V{name.upper()}_S {name}_s 0 PWL(0 {values[name]:g} 1 {values[name]:g})"
                            for name in SCHEDULED] +
                           [f"V{name.upper()} {name} 0 DC {values[name]:g}" for name in BITS])

    def write(name: str, nodesets: str, save: str = ".save v(vout) v(imon) i(vsense)") -> Path:
        deck = folder / name
        deck.write_text(DECK.format(header=header, netlist=netlist, top=top, t_ramp=f"{T_RAMP:g}",
                                    set_points=set_points, load_cap=LOAD_CAP, rimon=RIMON,
                                    nodesets=nodesets, save=save))
        return deck

    print(f"trim bench: corner {env.get('SIGNOFF_CORNER', '?')}, seed {env.get('SIGNOFF_SEED') or '-'}, "
          f"decks trim_hints.sp and trim_CODE.sp, ngspice log trim_ngspice.log", flush=True)
    ng = Ngspice(folder / "trim_ngspice.log")
    try:
        hints = op_hints(c["aux"])
        start_up_file(ng)
        os.chdir(folder)
        # the trim condition's operating point, every node saved, in a deck of its own
        ng.command(f"source {write('trim_hints.sp', hints, '.save all')}")
        try:
            state = part_state(ng, mid, c["temp"])
        except SimulationFailed as failure:
            # no nodesets then, and every transient starts cold
            print(f"no operating point from the op-hints nodesets ({failure}); every transient "
                  f"starts cold", flush=True)
            state = None
        ng.command("remcirc")
        bench = Bench(ng, write, state, mid.code)
        readings: dict[int, Reading] = {}

        def read(code: int) -> float:
            readings[code] = bench.one(c["temp"], mid._replace(code=code))
            return readings[code].vout

        try:
            trimmed = trim(read)
        except TrimError as failure:
            # a failed simulation comes back from trim() as a missing reading
            if isinstance(failure.__cause__, SimulationFailed):
                raise failure.__cause__ from None
            raise
        verify = readings[trimmed.code]
        # the 10 mA reading: a step up from the trim condition, whose operating
        # point the deck's nodesets hold (from an operating point at 10 mA, 3
        # of 40 samples at tt found none and started cold; run T-f1)
        kept = mid._replace(code=trimmed.code)
        at_10ma = bench.tries(c["temp"], lambda t_max: bench.run(c["temp"], kept,
                                                                  [kept._replace(iload=IMON_ILOAD)], t_max))[0]
        at: dict[tuple, Reading] = {}
        for temp in HOLD_TEMP:
            at.update(bench.held_at(temp, trimmed.code))
    except (SimulationFailed, TrimError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        return 1
    if set(at) != set(HELD_CONDITIONS):
        print(f"trim bench failed: {len(at)} held readings, not {len(HELD_CONDITIONS)}", file=sys.stderr)
        return 1

    # figures: errors and moves in % of 1.20 V, the error at each load apart
    # (design review R8)
    held = [at[c].vout for c in HELD_CONDITIONS]
    worst = max(abs(v / TARGET - 1) * 100 for v in held)
    by_load = {load: max(abs(v / TARGET - 1) * 100 for v, c in zip(held, HELD_CONDITIONS) if c[3] == load)
               for load in HOLD_ILOAD}
    load_move = max(abs(at[(t, vi, a, max(HOLD_ILOAD))].vout - at[(t, vi, a, min(HOLD_ILOAD))].vout)
                    / TARGET * 100 for t, vi, a in itertools.product(HOLD_TEMP, HOLD_VIN, HOLD_AUX))
    # IMON against the load current read: gain error at 2 mA (the trim's
    # verify reading), 10 mA and the held 20 mA readings; offset at 0.1 mA
    gain = [verify, at_10ma] + [at[c] for c in HELD_CONDITIONS if c[3] == max(HOLD_ILOAD)]
    gain_error = max(abs(r.imon * IMON_RATIO / r.iload - 1) * 100 for r in gain)
    offset = max(abs(at[c].imon - at[c].iload / IMON_RATIO) * 1e6 for c in HELD_CONDITIONS
                 if c[3] == min(HOLD_ILOAD))
    for name, value in (("vout_error_pct", worst), ("pretrim_error_pct", trimmed.pretrim_error_pct),
                        ("vout_error_light_pct", by_load[min(HOLD_ILOAD)]),
                        ("vout_error_heavy_pct", by_load[max(HOLD_ILOAD)]),
                        ("load_move_pct", load_move),
                        ("trim_code", trimmed.code), ("vout_trim_error_pct", trimmed.final_error_pct),
                        ("trim_reads", len(trimmed.readings)), ("readings", bench.count),
                        ("unsettled_max_pct", bench.unsettled_max_pct), ("retried_readings", bench.retries),
                        ("cold_starts", bench.cold_starts),
                        ("imon_gain_error_pct", gain_error), ("imon_offset_ua", offset)):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
