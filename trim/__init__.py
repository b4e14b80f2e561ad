"""Production trim of sigma-rail's output voltage."""

from trim.procedure import CODES, MID_CODE, TARGET_V, TrimError, TrimResult, nominal_ratio, trim

__all__ = ["CODES", "MID_CODE", "TARGET_V", "TrimError", "TrimResult", "nominal_ratio", "trim"]
