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

# trim condition
TRIM_CONDITION = {"vin": 1.5, "aux": 3.3, "dvdd": 1.2, "temp": 27.0, "iload": 2e-3}
# held conditions: 3 x 2 x 2 x 2 = 24 readings
HOLD_VIN = (1.4, 1.6)
HOLD_AUX = (3.0, 3.6)
HOLD_TEMP = (-40.0, 27.0, 105.0)
HOLD_ILOAD = (0.1e-3, 20e-3)
HOLD_DVDD = 1.2
HELD_CONDITIONS = tuple(itertools.product(HOLD_TEMP, HOLD_VIN, HOLD_AUX, HOLD_ILOAD))
# (VIN, AUX, load) in reading order, one transient a temperature. The load
# only steps up: the NMOS follower cannot sink, so after a step down VOUT
# falls only through the load and the divider into 200 pF (about 0.5 mV/us
# at 0.1 mA). AUX steps up only at 20 mA: 3.0 to 3.6 V in 1 us at 0.1 mA
# threw VOUT 150 mV up, then 100 mV down (-40 C, tt).
READING_ORDER = ((1.4, 3.6, 0.1e-3), (1.6, 3.6, 0.1e-3), (1.6, 3.0, 0.1e-3), (1.4, 3.0, 0.1e-3),
                 (1.4, 3.0, 20e-3), (1.6, 3.0, 20e-3), (1.6, 3.6, 20e-3), (1.4, 3.6, 20e-3))

# times (s)
T_RAMP = 1e-6     # cold start: supplies, VREF, IBIAS, EN and TRIM rise from 0 V
T_START = 20e-6   # cold start to the end of its reading
T_EDGE = 1e-6     # step of VIN, AUX, DVDD or load
T_BIT = 10e-9     # step of a TRIM bit
HOLD = 7e-6       # start of a step to the end of its reading
HOLD_AUX_STEP = 14e-6  # the same where AUX steps: VOUT moves again 4 to 10 us after AUX falls
WINDOW = 1e-6     # VOUT averaged over the last WINDOW of a hold
EARLIER = 2e-6    # settling: against the window this much earlier
T_STEP = 100e-9   # ngspice's print step
T_MAX = 250e-9    # ngspice's largest step; 100 ns: readings within 1 uV, 40 % more points (tt, -40 C)
T_END = 1e-3      # never reached: every transient ends halted
# a step takes two resumes (design failures, F16). As read from the failed
# runs, not proven: in the first Newton iteration after an alter, a B source
# is linearised about the unaltered values, so an altered X_to entered with
# the last edge's weight (1): the load or a supply jumped for that iteration,
# and ngspice stalled at the halt ('timestep too small', 1e-19 s; tt, -40 C,
# 0.1 to 20 mA). So the edge is first parked (X_from = the present setting,
# the edge's start T_PARK away) for T_QUIET; X_to is then altered at weight 0,
# and the edge starts T_QUIET later, with ngspice breakpoints at its corners
# (a step across an unmarked corner stalled too).
T_QUIET = 0.2e-6
T_PARK = 1.0
# largest step of each try; a stalled transient runs again from its cold start
RETRY_T_MAX = (T_MAX, 10e-9, 2e-9)

# 200 pF of cap_cmim at 1.5 fF/um2: 100 units of 36.515 um x 36.515 um (2.000 pF each)
LOAD_CAP = "XCL vout 0 cap_cmim w=36.515e-6 l=36.515e-6 m=100"

# 0 before v(t_step), 1 from v(t_step) + t on
EDGE = "min(max((time-v(t_step))/{t},0),1)"
SET_POINTS = ("vin", "aux", "dvdd", "iload", "t3", "t2", "t1", "t0")

DECK = """\
* scirail trim bench: one part, trimmed at 27 C and held over supply, temperature and load
.include "{header}"
.include "{netlist}"
.include "{top}"
.option method=gear reltol=1e-4

* cold start
VRAMP ramp 0 PWL(0 0 {t_ramp} 1)
* set points, altered while halted: X_from to X_to from v(t_step) on; the
* edge is written into each source, not a node of its own, so that no
* iterate sees an altered set point through an unaltered edge
VT_STEP t_step 0 DC 0
{set_points}
BVIN vin 0 V=v(ramp)*(v(vin_from)+(v(vin_to)-v(vin_from))*{edge})
BAUX aux 0 V=v(ramp)*(v(aux_from)+(v(aux_to)-v(aux_from))*{edge})
BDVDD dvdd 0 V=v(ramp)*(v(dvdd_from)+(v(dvdd_to)-v(dvdd_from))*{edge})
VREF vref 0 PWL(0 0 {t_ramp} 0.6)
* 10 uA into the IBIAS pin
IBIAS 0 ibias PWL(0 0 {t_ramp} 10u)
* TRIM3..0 at DVDD or 0; EN tied to DVDD
BTRIM3 trim3 0 V=v(dvdd)*(v(t3_from)+(v(t3_to)-v(t3_from))*{bit})
BTRIM2 trim2 0 V=v(dvdd)*(v(t2_from)+(v(t2_to)-v(t2_from))*{bit})
BTRIM1 trim1 0 V=v(dvdd)*(v(t1_from)+(v(t1_to)-v(t1_from))*{bit})
BTRIM0 trim0 0 V=v(dvdd)*(v(t0_from)+(v(t0_to)-v(t0_from))*{bit})

xldo vin aux dvdd 0 vout vref ibias dvdd trim3 trim2 trim1 trim0 imon scirail_ldo
* IMON pin into the lane's telemetry input, 20 kOhm and 1 pF to VSS
RIMON imon 0 20k
CIMON imon 0 1p

* 200 pF cap_cmim; a load with compliance: the set point near 1.2 V, zero at 0 V
{load_cap}
Bload vout 0 I=(v(iload_from)+(v(iload_to)-v(iload_from))*{edge})*tanh(max(v(vout),0)/50m)

.save v(vout)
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
        self.lib.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.lib.ngSpice_SetBkpt.restype = ctypes.c_bool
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

    def breakpoint(self, time: float) -> None:
        self.log.write(f"> (breakpoint at {time:.12g} s)\n")
        if not self.lib.ngSpice_SetBkpt(time):
            raise SimulationFailed(f"ngspice refused a breakpoint at {time:g} s")

    def vector(self, name: str) -> np.ndarray:
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SimulationFailed(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(info.contents.v_length,)).copy()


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


class Transient:
    """One transient at one temperature: a cold start, then a step to each
    further setting; VOUT read at the end of each hold."""

    def __init__(self, ng: Ngspice, temp: float, first: Setting, t_max: float):
        self.ng = ng
        self.temp = temp
        self.setting = first
        self.t_end = T_START
        self.unsettled_max_pct = 0.0
        ng.command("destroy all")
        self._clear_stops()
        ng.command(f"option temp={temp:g}")
        self._set("from", first, 0.0)
        self._set("to", first, 0.0)
        # after a halted transient ngspice warns that this stop lies in the past, and keeps it
        ng.command(f"stop when time > {self.t_end:.12g}")
        ng.command(f"tran {T_STEP:g} {T_END:g} 0 {t_max:g}")
        self.vout = self._read()

    def _clear_stops(self) -> None:
        status = self.ng.command("status")
        for number in re.findall(r"(?m)^(?:stdout\s+)?(\d+)\s+stop\b", status):
            self.ng.command(f"delete {number}")

    def _set(self, end: str, setting: Setting, t_step: float) -> None:
        for name, value in setting.values().items():
            self.ng.command(f"alter v{name}_{end} dc={value:.12g}")
        self.ng.command(f"alter vt_step dc={t_step:.12g}")

    def _resume(self, until: float) -> None:
        self._clear_stops()
        self.ng.command(f"stop when time > {until:.12g}")
        self.ng.command("resume")
        self.halted = self._halted_after(until)

    def _halted_after(self, until: float) -> float:
        time = self.ng.vector("time")
        if time[-1] < until or time[-1] > until + 1.01 * T_MAX:
            raise SimulationFailed(f"the transient halted at {time[-1]:g} s, not just after {until:g} s")
        return float(time[-1])

    def _read(self) -> float:
        self.halted = self._halted_after(self.t_end)
        time, vout = self.ng.vector("time"), self.ng.vector("v(vout)")
        if not np.all(np.isfinite(vout)) or np.max(np.abs(vout)) > 10:
            raise SimulationFailed(f"VOUT is not a physical voltage (largest {np.max(np.abs(vout)):g} V)")
        value = window_mean(time, vout, self.t_end - WINDOW, self.t_end)
        earlier = window_mean(time, vout, self.t_end - EARLIER - WINDOW, self.t_end - EARLIER)
        self.drift = abs(value - earlier) / TARGET * 100
        return value

    def step(self, setting: Setting) -> float:
        """Park the edge, step the set points, hold, read."""
        self._set("from", self.setting, T_PARK)
        self._resume(self.halted + T_QUIET)
        t_step = self.halted + T_QUIET
        self._set("to", setting, t_step)
        for time in (t_step, t_step + T_BIT, t_step + T_EDGE):
            self.ng.breakpoint(time)
        self.t_end = t_step + (HOLD_AUX_STEP if setting.aux != self.setting.aux else HOLD)
        self.setting = setting
        self._resume(self.t_end)
        self.vout = self._read()
        return self.vout


class Bench:
    def __init__(self, ng: Ngspice):
        self.ng = ng
        self.count = 0
        self.unsettled_max_pct = 0.0
        self.retries = 0

    def report(self, run: Transient, what: str = "reading") -> None:
        s = run.setting
        print(f"{what}: code {s.code:2d}, VIN {s.vin:.2f} V, AUX {s.aux:.2f} V, DVDD {s.dvdd:.2f} V, "
              f"{run.temp:+5.0f} C, load {s.iload * 1e3:5.2f} mA: VOUT {run.vout:.6f} V "
              f"({(run.vout / TARGET - 1) * 100:+.3f} %), settling {run.drift:.4f} %, "
              f"t {run.t_end * 1e6:.1f} us", flush=True)
        if what == "reading":
            run.unsettled_max_pct = max(run.unsettled_max_pct, run.drift)

    def tries(self, temp: float, body):
        """body(t_max) with each largest step until one runs without a stall;
        its readings count only then."""
        for attempt, t_max in enumerate(RETRY_T_MAX):
            try:
                result, run, count = body(t_max)
            except Stalled:
                if attempt == len(RETRY_T_MAX) - 1:
                    raise
                self.retries += 1
                print(f"transient at {temp:g} C stalled; again from the cold start with a largest step "
                      f"of {RETRY_T_MAX[attempt + 1]:g} s", flush=True)
                continue
            self.count += count
            self.unsettled_max_pct = max(self.unsettled_max_pct, run.unsettled_max_pct)
            return result
        raise AssertionError("unreachable")

    def held(self, run: Transient, code: int) -> dict[tuple, float]:
        values = {}
        for vin, aux, iload in READING_ORDER:
            setting = Setting(code, vin, aux, HOLD_DVDD, iload)
            if run.setting != setting:
                run.step(setting)
            self.report(run)
            values[(run.temp, vin, aux, iload)] = run.vout
        return values

    def trimmed_at_27(self, t_max: float):
        """The trim, then the held readings at 27 C, in one transient."""
        c = TRIM_CONDITION
        mid = Setting(MID_CODE, c["vin"], c["aux"], c["dvdd"], c["iload"])
        run = None

        def read(code: int) -> float:
            nonlocal run
            if run is None:
                if code != MID_CODE:
                    raise SimulationFailed(f"the trim's first reading is code {code}, not {MID_CODE}")
                run = Transient(self.ng, c["temp"], mid, t_max)
            else:
                run.step(mid._replace(code=code))
            self.report(run)
            return run.vout

        try:
            result = trim(read)
        except TrimError as failure:
            # a stall comes back from trim() as a missing reading
            if isinstance(failure.__cause__, Stalled):
                raise failure.__cause__ from None
            raise
        if result.code < run.setting.code:
            # VOUT falls a step here at 2 mA, not at 0.1 mA; not a reading
            run.step(mid._replace(code=result.code))
            self.report(run, "kept code")
        values = self.held(run, result.code)
        return (result, values), run, len(result.readings) + len(values)

    def held_at(self, temp: float, code: int, t_max: float):
        vin, aux, iload = READING_ORDER[0]
        run = Transient(self.ng, temp, Setting(code, vin, aux, HOLD_DVDD, iload), t_max)
        values = self.held(run, code)
        return values, run, len(values)


# environment, from the sign-off: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_CORNER, SIGNOFF_SEED, SPICE_USERINIT_DIR; started in the repository root
def main() -> int:
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    top = TOP_LEVEL.resolve()
    for path in (header, netlist, top):
        if not path.is_file():
            print(f"trim bench: no file {path}", file=sys.stderr)
            return 2
    deck = folder / "trim.sp"
    c = TRIM_CONDITION
    first = Setting(MID_CODE, c["vin"], c["aux"], c["dvdd"], c["iload"]).values()
    set_points = "\n".join(f"V{name.upper()}_{end.upper()} {name}_{end} 0 DC {first[name]:g}"
                           for name in SET_POINTS for end in ("from", "to"))
    deck.write_text(DECK.format(header=header, netlist=netlist, top=top, t_ramp=f"{T_RAMP:g}",
                                edge=EDGE.format(t=f"{T_EDGE:g}"), bit=EDGE.format(t=f"{T_BIT:g}"),
                                set_points=set_points, load_cap=LOAD_CAP))
    print(f"trim bench: corner {env.get('SIGNOFF_CORNER', '?')}, seed {env.get('SIGNOFF_SEED') or '-'}, "
          f"deck {deck.name}, ngspice log trim_ngspice.log", flush=True)

    os.chdir(folder)
    ng = Ngspice(folder / "trim_ngspice.log")
    bench = Bench(ng)
    try:
        start_up_file(ng)
        ng.command(f"source {deck}")
        trimmed, at = bench.tries(TRIM_CONDITION["temp"], bench.trimmed_at_27)
        for temp in HOLD_TEMP:
            if temp != TRIM_CONDITION["temp"]:
                at.update(bench.tries(temp, lambda t_max: bench.held_at(temp, trimmed.code, t_max)))
    except (SimulationFailed, TrimError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        return 1
    if set(at) != set(HELD_CONDITIONS):
        print(f"trim bench failed: {len(at)} held readings, not {len(HELD_CONDITIONS)}", file=sys.stderr)
        return 1

    # figures: errors and moves in % of 1.20 V, the error at each load apart
    # (design review R8)
    held = [at[c] for c in HELD_CONDITIONS]
    worst = max(abs(v / TARGET - 1) * 100 for v in held)
    by_load = {load: max(abs(v / TARGET - 1) * 100 for v, c in zip(held, HELD_CONDITIONS) if c[3] == load)
               for load in HOLD_ILOAD}
    load_move = max(abs(at[(t, vi, a, max(HOLD_ILOAD))] - at[(t, vi, a, min(HOLD_ILOAD))]) / TARGET * 100
                    for t, vi, a in itertools.product(HOLD_TEMP, HOLD_VIN, HOLD_AUX))
    for name, value in (("vout_error_pct", worst), ("pretrim_error_pct", trimmed.pretrim_error_pct),
                        ("vout_error_light_pct", by_load[min(HOLD_ILOAD)]),
                        ("vout_error_heavy_pct", by_load[max(HOLD_ILOAD)]),
                        ("load_move_pct", load_move),
                        ("trim_code", trimmed.code), ("vout_trim_error_pct", trimmed.final_error_pct),
                        ("trim_reads", len(trimmed.readings)), ("readings", bench.count),
                        ("unsettled_max_pct", bench.unsettled_max_pct), ("retried_readings", bench.retries)):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
