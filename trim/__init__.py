# ---------------------------------------------------------------------------
# __init__.py: the trim package's names, from procedure.py
# ---------------------------------------------------------------------------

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
