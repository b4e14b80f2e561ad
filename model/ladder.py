"""The feedback ladder: one rppd string from VOUT to the foot switch, tapped onto vfb."""

import numpy as np

from trim.procedure import (ABOVE_LONG_UNITS, ABOVE_SHORT_UNITS, BELOW_LONG_UNITS, BELOW_SHORT_UNITS,
                            CODES as TAPS)

# string from VOUT down, one entry per unit, with the unit counts of the production step table
ABOVE = ABOVE_LONG_UNITS + ABOVE_SHORT_UNITS
BELOW = BELOW_SHORT_UNITS + BELOW_LONG_UNITS
KINDS = (("long",) * ABOVE_LONG_UNITS + ("short",) * ABOVE_SHORT_UNITS + ("short",) * (TAPS - 1)
         + ("short",) * BELOW_SHORT_UNITS + ("long",) * BELOW_LONG_UNITS)
UNITS = len(KINDS)
SHORT = np.array([kind == "short" for kind in KINDS])
LONG = ~SHORT

# node names of the ladder subcircuit along the string; unit i lies between node i and node i + 1
NODES = (["VOUT"] + [f"top{k}" for k in range(1, ABOVE)] + [f"tap{c}" for c in range(TAPS)]
         + [f"bot{k}" for k in range(1, BELOW)] + ["foot"])

# unit index just below tap 0
FIRST_TAP = NODES.index("tap0")

assert len(NODES) == UNITS + 1


def string_units(short_ohm, long_ohm, deviation=None):
    """Unit resistances along the string from the two unit values and each unit's relative deviation.

    short_ohm and long_ohm may carry leading dimensions (parts); deviation is (..., UNITS)."""
    short_ohm = np.asarray(short_ohm, dtype=float)[..., None]
    long_ohm = np.asarray(long_ohm, dtype=float)[..., None]
    units = np.where(SHORT, short_ohm, long_ohm)
    if deviation is not None:
        units = units * (1.0 + np.asarray(deviation, dtype=float))
    return units


def ratios(units, foot_ohm):
    """VOUT over vfb at every code, (..., TAPS): the whole string over the part below the tap."""
    units = np.asarray(units, dtype=float)
    foot_ohm = np.asarray(foot_ohm, dtype=float)
    if units.shape[-1] != UNITS:
        raise ValueError(f"a ladder has {UNITS} units, not {units.shape[-1]}")
    below = np.cumsum(units[..., ::-1], axis=-1)[..., ::-1] + foot_ohm[..., None]
    return below[..., :1] / below[..., FIRST_TAP:FIRST_TAP + TAPS]


def ratio(units, foot_ohm, code):
    """VOUT over vfb at one code, or at one code a part when code is an array of parts."""
    every = ratios(units, foot_ohm)
    code = np.asarray(code)
    if np.any((code < 0) | (code >= TAPS)):
        raise ValueError(f"trim code out of range: {code}")
    if code.ndim == 0:
        return every[..., int(code)]
    return np.take_along_axis(every, code[..., None].astype(int), axis=-1)[..., 0]
