"""Production trim: read VOUT at code 16, pick a code from the step table, verify, correct by one step.

The same function serves the tester, the model and the transistor bench. Each of them
hands in a measurement function that sets a code and returns VOUT in volts.
"""

import math
import numbers
from dataclasses import dataclass, field

CODES = 32
MID_CODE = 16
TARGET_V = 0.9

# readings outside this window are a broken contact or a dead part, not a trim case
LOWEST_READING_V = 0.5
HIGHEST_READING_V = 1.3

# ladder string at tt, as drawn: one short unit between taps
SHORT_UNIT_OHM = 216.0
LONG_UNIT_OHM = 2140.0
FOOT_OHM = 43.0
ABOVE_LONG_UNITS = 12
ABOVE_SHORT_UNITS = 4
BELOW_SHORT_UNITS = 5
BELOW_LONG_UNITS = 26
ABOVE_TAP0_OHM = ABOVE_LONG_UNITS * LONG_UNIT_OHM + ABOVE_SHORT_UNITS * SHORT_UNIT_OHM
BELOW_TAP31_OHM = BELOW_SHORT_UNITS * SHORT_UNIT_OHM + BELOW_LONG_UNITS * LONG_UNIT_OHM + FOOT_OHM


class TrimError(ValueError):
    """A measurement that a tester must reject."""


@dataclass
class TrimResult:
    code: int
    vout: float
    readings: list = field(default_factory=list)

    @property
    def error_v(self):
        return self.vout - TARGET_V


def nominal_ratio(code):
    """VOUT over VREF at a code: the whole string over the part below the tap."""
    below = BELOW_TAP31_OHM + (CODES - 1 - code) * SHORT_UNIT_OHM
    total = ABOVE_TAP0_OHM + (CODES - 1) * SHORT_UNIT_OHM + BELOW_TAP31_OHM
    return total / below


def half_step_v(code, target=TARGET_V):
    """Half the nominal step around a code, scaled to the target voltage."""
    lower = max(code - 1, 0)
    upper = min(code + 1, CODES - 1)
    mean_step = (nominal_ratio(upper) - nominal_ratio(lower)) / (upper - lower)
    return 0.5 * target * mean_step / nominal_ratio(code)


def pick_code(reading, at_code, target=TARGET_V):
    """Code whose nominal VOUT, scaled from one reading, lies nearest the target."""
    def predicted(code):
        return reading * nominal_ratio(code) / nominal_ratio(at_code)
    return min(range(CODES), key=lambda code: abs(predicted(code) - target))


def checked(reading, code):
    if reading is None:
        raise TrimError(f"no reading at code {code}")
    # A numeric string is refused as well: a tester that hands back text has lost track of its instrument.
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
        raise TrimError(f"reading at code {code} is not a number: {reading!r}")
    value = float(reading)
    if not math.isfinite(value):
        raise TrimError(f"reading at code {code} is not finite: {reading!r}")
    if not LOWEST_READING_V <= value <= HIGHEST_READING_V:
        raise TrimError(f"reading at code {code} is out of range: {value} V "
                        f"(expected {LOWEST_READING_V} to {HIGHEST_READING_V} V)")
    return value


def trim(measure, target=TARGET_V, start=MID_CODE):
    """Trim one part; measure(code) sets the code and returns VOUT in volts."""
    readings = []

    def read(code):
        value = checked(measure(code), code)
        readings.append((code, value))
        return value

    start_reading = read(start)
    code = pick_code(start_reading, start, target)
    reading = start_reading if code == start else read(code)
    best = (code, reading)

    # verify, and correct by one step toward the target if the first pick missed
    if abs(reading - target) >= half_step_v(code, target):
        neighbour = code - 1 if reading > target else code + 1
        if 0 <= neighbour < CODES:
            neighbour_reading = read(neighbour)
            if abs(neighbour_reading - target) < abs(reading - target):
                best = (neighbour, neighbour_reading)

    return TrimResult(code=best[0], vout=best[1], readings=readings)
