"""scirail trim: the production trim procedure of the regulator's output."""

from .procedure import (
    CODES,
    MAX_EXTRA_READS,
    MID_CODE,
    R_BOT,
    R_TOP,
    R_TOTAL,
    SEGMENTS,
    TARGET,
    MissingReading,
    NonMonotonic,
    Spread,
    TrimError,
    TrimResult,
    nominal_curve,
    r_below,
    spread,
    trim,
)

__all__ = [
    "CODES", "MAX_EXTRA_READS", "MID_CODE", "R_BOT", "R_TOP", "R_TOTAL", "SEGMENTS", "TARGET",
    "MissingReading", "NonMonotonic", "Spread", "TrimError", "TrimResult",
    "nominal_curve", "r_below", "spread", "trim",
]
