#!/usr/bin/env python3
"""The trim bench of scirail (architecture plan, section Verification: trim).

One run trims one part (the sign-off's process corner and mismatch sample, from
$SIGNOFF_HEADER) with the Python trim procedure at 27 C, VIN 1.5 V, AUX 3.3 V,
DVDD 1.2 V and 2 mA, then holds the code over VIN 1.4 and 1.6 V, AUX 3.0 and
3.6 V, -40, 27 and 105 C and 0.1 and 20 mA (24 readings), and prints

    vout_error_pct = largest |VOUT / 1.20 V - 1| over the 24, in percent
    pretrim_error_pct = VOUT at mid-code against 1.20 V, in percent
    trim_code = the code kept

and, for the review: vout_error_light_pct and vout_error_heavy_pct (the
largest error at 0.1 mA and at 20 mA), load_move_pct (the largest change of
VOUT from 0.1 to 20 mA at one temperature and supply, in percent of 1.20 V;
design review R8), vout_trim_error_pct (the error at the trim condition),
trim_reads and readings (readings taken), unsettled_max_pct (the largest
change of VOUT between 9-10 us and 11-12 us of any reading, in percent of
1.20 V), retried_readings (transients run again with a smaller step).

Each reading is one transient of the whole regulator from a cold start: every
supply, VREF, IBIAS, EN (tied to DVDD) and the TRIM inputs ramp from 0 V in
1 us, and VOUT is averaged over 11-12 us. The operating point at t = 0 has
every source at zero, so it always converges; an operating point at full
supplies may fail over into ngspice's transient fallback, which leaves the
level shifters' latches unsettled (known facts of this kit and ngspice). The
start-up is also the part's own way into regulation.

The circuit is loaded once into libngspice (ctypes): the kit's models are read
once, and the mismatch drawn at load holds for every reading. Between readings
only the set-point sources (VIN, AUX, DVDD, load, TRIM bits) and the
temperature change. A reading that fails (an ngspice error, a short run, no
VOUT) ends the run with a non-zero exit; only a transient that stalls is run
again, with a smaller largest step, and counted.

Readings per run: 1 at mid-code, 1 to verify (none where the code is 8),
0 to 4 toward the target (mostly 1), and 24 held: 26 to 30, mostly 26 or 27.
The sign-off's 40 samples at tt and 4 corners take about 44 x 27 = 1200
transients of 12 us.

Environment (set by the sign-off): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_SEED; the bench starts in the repository root. Run by
hand with the same variables set (and PDK_ROOT) for one corner or sample.
"""

from __future__ import annotations

import ctypes
import ctypes.util
import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import TARGET, TrimError, trim  # noqa: E402

TOP_LEVEL = Path("spice/scirail_ldo.spice")  # relative to the repository root

TRIM_CONDITION = {"vin": 1.5, "aux": 3.3, "dvdd": 1.2, "temp": 27.0, "iload": 2e-3}
HOLD_VIN = (1.4, 1.6)
HOLD_AUX = (3.0, 3.6)
HOLD_TEMP = (-40.0, 27.0, 105.0)
HOLD_ILOAD = (0.1e-3, 20e-3)
HOLD_DVDD = 1.2
# the 24 held readings, (temperature, VIN, AUX, load) each, in reading order
HELD_CONDITIONS = tuple(itertools.product(HOLD_TEMP, HOLD_VIN, HOLD_AUX, HOLD_ILOAD))

T_RAMP = 1e-6   # supplies, VREF, IBIAS, EN and TRIM rise from 0 in this time
T_STOP = 12e-6  # wake-up takes at most 2 us; the rest settles the 0.1 mA case
T_STEP = 100e-9  # also ngspice's largest step
# A transient that stalls ('timestep too small') is run again with a smaller
# largest step; the stand-in stalled at about 0.1 us in some readings with
# 100 ns and ran with 10 ns.
RETRY_T_MAX = (None, 10e-9, 2e-9)
WINDOW = (11e-6, 12e-6)   # VOUT is averaged here
EARLIER = (9e-6, 10e-6)   # and compared with this window (settling)

# 200 pF of cap_cmim at 1.5 fF/um2: 100 units of 36.515 um x 36.515 um (2.000 pF each)
LOAD_CAP = "XCL vout 0 cap_cmim w=36.515e-6 l=36.515e-6 m=100"

DECK = """\
* scirail trim bench: one part, trimmed at 27 C and held over supply, temperature and load
.include "{header}"
.include "{netlist}"
.include "{top}"
.option method=gear reltol=1e-4

* every source rises from 0 V with this ramp (a cold start for each reading)
VRAMP ramp 0 PWL(0 0 {t_ramp} 1)
* set points, changed between readings by alter
VVIN_SET vin_set 0 DC {vin}
VAUX_SET aux_set 0 DC {aux}
VDVDD_SET dvdd_set 0 DC {dvdd}
VILOAD_SET iload_set 0 DC {iload}
VT3_SET t3_set 0 DC 1
VT2_SET t2_set 0 DC 0
VT1_SET t1_set 0 DC 0
VT0_SET t0_set 0 DC 0

BVIN vin 0 V=v(ramp)*v(vin_set)
BAUX aux 0 V=v(ramp)*v(aux_set)
BDVDD dvdd 0 V=v(ramp)*v(dvdd_set)
VREF vref 0 PWL(0 0 {t_ramp} 0.6)
* 10 uA into the IBIAS pin
IBIAS 0 ibias PWL(0 0 {t_ramp} 10u)
* TRIM3..0 at DVDD or 0 per code; EN tied to DVDD
BTRIM3 trim3 0 V=v(dvdd)*v(t3_set)
BTRIM2 trim2 0 V=v(dvdd)*v(t2_set)
BTRIM1 trim1 0 V=v(dvdd)*v(t1_set)
BTRIM0 trim0 0 V=v(dvdd)*v(t0_set)

xldo vin aux dvdd 0 vout vref ibias dvdd trim3 trim2 trim1 trim0 scirail_ldo

* the 200 pF load as cap_cmim, and a load with compliance: {{iload}} near 1.2 V, zero at 0 V
{load_cap}
Bload vout 0 I=v(iload_set)*tanh(max(v(vout),0)/50m)

.save v(vout)
.end
"""

# ngspice messages that make a reading worthless
FAILED = re.compile(r"(?im)^\s*(std(out|err)\s+)?(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|unable to open|undefined parameter|"
                    r"too (few|many) parameters for subcircuit|unable to find definition")


class SimulationFailed(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """libngspice, loaded once: commands in, text to a log, vectors out."""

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
            raise SimulationFailed(f"'{line}' failed: {why}")
        return printed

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


class Bench:
    def __init__(self, ng: Ngspice):
        self.ng = ng
        self.count = 0
        self.unsettled_max_pct = 0.0
        self.retries = 0

    def read(self, code: int, vin: float, aux: float, dvdd: float, temp: float, iload: float) -> float:
        ng = self.ng
        ng.command(f"option temp={temp:g}")
        for source, value in (("vvin_set", vin), ("vaux_set", aux), ("vdvdd_set", dvdd), ("viload_set", iload)):
            ng.command(f"alter {source} dc={value:g}")
        for bit in range(4):
            ng.command(f"alter vt{bit}_set dc={(code >> bit) & 1}")
        for attempt, t_max in enumerate(RETRY_T_MAX):
            ng.command("destroy all")
            try:
                ng.command(f"tran {T_STEP:g} {T_STOP:g}" + (f" 0 {t_max:g}" if t_max else ""))
                break
            except SimulationFailed as failure:
                if "timestep too small" not in str(failure).lower() or attempt == len(RETRY_T_MAX) - 1:
                    raise
                self.retries += 1
                print(f"reading: code {code}, {temp:g} C: the transient stalled; again with a largest step "
                      f"of {RETRY_T_MAX[attempt + 1]:g} s", flush=True)
        time, vout = ng.vector("time"), ng.vector("v(vout)")
        if time[-1] < T_STOP * (1 - 1e-9):
            raise SimulationFailed(f"the transient stopped at {time[-1]:g} s")
        if not np.all(np.isfinite(vout)) or np.max(np.abs(vout)) > 10:
            raise SimulationFailed(f"VOUT is not a physical voltage (largest {np.max(np.abs(vout)):g} V)")
        value = window_mean(time, vout, *WINDOW)
        drift = abs(value - window_mean(time, vout, *EARLIER)) / TARGET * 100
        self.unsettled_max_pct = max(self.unsettled_max_pct, drift)
        self.count += 1
        print(f"reading: code {code:2d}, VIN {vin:.2f} V, AUX {aux:.2f} V, DVDD {dvdd:.2f} V, {temp:+5.0f} C, "
              f"load {iload * 1e3:5.2f} mA: VOUT {value:.6f} V ({(value / TARGET - 1) * 100:+.3f} %), "
              f"settling {drift:.4f} %", flush=True)
        return value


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
    deck.write_text(DECK.format(header=header, netlist=netlist, top=top, t_ramp=f"{T_RAMP:g}",
                                load_cap=LOAD_CAP, **{k: f"{v:g}" for k, v in TRIM_CONDITION.items()}))
    print(f"trim bench: corner {env.get('SIGNOFF_CORNER', '?')}, seed {env.get('SIGNOFF_SEED') or '-'}, "
          f"deck {deck.name}, ngspice log trim_ngspice.log", flush=True)

    os.chdir(folder)
    ng = Ngspice(folder / "trim_ngspice.log")
    bench = Bench(ng)
    try:
        start_up_file(ng)
        ng.command(f"source {deck}")
        trimmed = trim(lambda code: bench.read(code, **TRIM_CONDITION))
        held = [bench.read(trimmed.code, vin, aux, HOLD_DVDD, temp, iload)
                for temp, vin, aux, iload in HELD_CONDITIONS]
    except (SimulationFailed, TrimError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        return 1

    worst = max(abs(v / TARGET - 1) * 100 for v in held)
    # the error at each load (design review R8: the load boost's offset is
    # not trimmed out), and the largest move of VOUT from 0.1 to 20 mA at
    # one temperature and supply
    by_load = {load: max(abs(v / TARGET - 1) * 100 for v, c in zip(held, HELD_CONDITIONS) if c[3] == load)
               for load in HOLD_ILOAD}
    at = dict(zip(HELD_CONDITIONS, held))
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
