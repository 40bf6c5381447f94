# ---------------------------------------------------------------------------
# modelfit: the Verilog-A model's parameters from block results
# ---------------------------------------------------------------------------

from .fit import (
    NO_PULLUP,
    PULLUP_FLOOR,
    FitError,
    NoDecay,
    capacitance,
    decay_time,
    ekv,
    fit_buffer,
    fit_ea,
    fit_pass,
    fit_pullup,
    pullup_tau,
    slew,
    vgs_at,
)

__all__ = ["NO_PULLUP", "PULLUP_FLOOR", "FitError", "NoDecay", "capacitance", "decay_time", "ekv", "fit_buffer", "fit_ea",
           "fit_pass", "fit_pullup", "pullup_tau", "slew", "vgs_at"]
