"""VOUT of sigma-rail against code, reference, supply, load and temperature.

    VOUT = (VREF + Vos(T)) * ratio(code, T, VIN) + dV_load(Iload, T) + dV_line(VIN, T)

Vos(T) is the loop's input offset at the trim supply and load, ratio is the ladder's
string over the part below the selected tap, foot switch included, and the two
regulation terms are zero at the trim supply and load.
"""

from dataclasses import dataclass

import numpy as np

from model import extract, ladder

TRIM_TEMP = 27.0
TRIM_VIN = 1.2
TRIM_LOAD = 1e-3
TARGET_V = 0.9

TEMPS = (-40.0, 27.0, 85.0)
SUPPLIES = (1.08, 1.2, 1.32)
LOADS = (0.0, 1e-3, 1e-2)
VREF_RANGE = (0.582, 0.618)


@dataclass
class Parameters:
    """Everything the model takes from block simulations at one corner.

    Tables over TEMPS, SUPPLIES and LOADS hold one value for each point, in that order."""

    short_ohm: np.ndarray          # trim unit, over TEMPS
    long_ohm: np.ndarray           # long unit, over TEMPS
    foot_ohm: np.ndarray           # foot switch, over (TEMPS, SUPPLIES)
    short_sigma: float             # relative, each unit on its own
    long_sigma: float
    offset_v: np.ndarray           # systematic input offset, over TEMPS
    offset_sigma_v: float          # mismatch, at 27 C
    drift_sigma_v_per_k: float     # mismatch, each sample's slope from -40 to 85 C
    load_v: np.ndarray             # VOUT change over (TEMPS, LOADS), zero at the trim load
    line_v: np.ndarray             # VOUT change over (TEMPS, SUPPLIES), zero at the trim supply
    noise_hz: np.ndarray
    noise_v_rthz: np.ndarray       # output noise density

    def __post_init__(self):
        for name, shape in (("short_ohm", (3,)), ("long_ohm", (3,)), ("foot_ohm", (3, 3)), ("offset_v", (3,)),
                            ("load_v", (3, 3)), ("line_v", (3, 3))):
            value = extract.finite(getattr(self, name), name)
            if value.shape != shape:
                raise extract.ExtractionError(f"{name} has shape {value.shape}, not {shape}")
            setattr(self, name, value)
        self.noise_hz, self.noise_v_rthz = extract.noise_table(self.noise_hz, self.noise_v_rthz)
        for name in ("short_sigma", "long_sigma", "offset_sigma_v", "drift_sigma_v_per_k"):
            if not np.isfinite(getattr(self, name)) or getattr(self, name) < 0:
                raise extract.ExtractionError(f"{name} is {getattr(self, name)}")


@dataclass
class Parts:
    """Drawn parts: the reference each one sees, and its own mismatch."""

    vref: np.ndarray               # (n,)
    deviation: np.ndarray          # (n, UNITS), relative
    offset_v: np.ndarray           # (n,) at 27 C
    drift_v_per_k: np.ndarray      # (n,)

    @classmethod
    def nominal(cls, vref=0.6):
        return cls(np.array([vref]), np.zeros((1, ladder.UNITS)), np.zeros(1), np.zeros(1))

    @classmethod
    def draw(cls, parameters, count, rng):
        sigma = np.where(ladder.SHORT, parameters.short_sigma, parameters.long_sigma)
        return cls(vref=rng.uniform(*VREF_RANGE, count),
                   deviation=rng.standard_normal((count, ladder.UNITS)) * sigma,
                   offset_v=rng.standard_normal(count) * parameters.offset_sigma_v,
                   drift_v_per_k=rng.standard_normal(count) * parameters.drift_sigma_v_per_k)

    def __len__(self):
        return len(self.vref)


def _over(table, temp):
    """Piecewise-linear in temperature through the simulated points; a table's rows are temperatures."""
    table = np.asarray(table, dtype=float)
    if table.ndim == 1:
        return float(np.interp(temp, TEMPS, table))
    return np.array([np.interp(temp, TEMPS, column) for column in table.T])


class Regulator:
    def __init__(self, parameters):
        self.p = parameters

    # terms of the equation

    def offset(self, parts, temp):
        return _over(self.p.offset_v, temp) + parts.offset_v + parts.drift_v_per_k * (temp - TRIM_TEMP)

    def foot(self, temp, vin):
        return float(np.interp(vin, SUPPLIES, _over(self.p.foot_ohm, temp)))

    def ratio(self, parts, code, temp, vin):
        units = ladder.string_units(_over(self.p.short_ohm, temp), _over(self.p.long_ohm, temp), parts.deviation)
        return ladder.ratio(units, self.foot(temp, vin), code)

    def ratios(self, parts, temp, vin):
        units = ladder.string_units(_over(self.p.short_ohm, temp), _over(self.p.long_ohm, temp), parts.deviation)
        return ladder.ratios(units, np.full(len(parts), self.foot(temp, vin)))

    def load_regulation(self, iload, temp):
        return float(np.interp(iload, LOADS, _over(self.p.load_v, temp)))

    def line_regulation(self, vin, temp):
        return float(np.interp(vin, SUPPLIES, _over(self.p.line_v, temp)))

    # VOUT

    def vout(self, parts, code, temp=TRIM_TEMP, vin=TRIM_VIN, iload=TRIM_LOAD):
        return ((parts.vref + self.offset(parts, temp)) * self.ratio(parts, code, temp, vin)
                + self.load_regulation(iload, temp) + self.line_regulation(vin, temp))

    def curve(self, parts, temp=TRIM_TEMP, vin=TRIM_VIN, iload=TRIM_LOAD):
        """VOUT at every code, (n, TAPS)."""
        return ((parts.vref + self.offset(parts, temp))[:, None] * self.ratios(parts, temp, vin)
                + self.load_regulation(iload, temp) + self.line_regulation(vin, temp))

    def worst_error(self, parts, codes):
        """Each part's largest VOUT error from the target over supply, load and temperature, in percent.

        The model is piecewise-linear between its simulated points, so its extremes lie on them."""
        worst = np.zeros(len(parts))
        for temp in TEMPS:
            for vin in SUPPLIES:
                for iload in LOADS:
                    error = np.abs(self.vout(parts, codes, temp, vin, iload) / TARGET_V - 1.0) * 100.0
                    worst = np.maximum(worst, error)
        return worst

    # noise

    def noise_density(self, frequency):
        return extract.noise_density(self.p.noise_hz, self.p.noise_v_rthz, frequency)

    def noise_rms(self, low, high):
        return extract.noise_rms(self.p.noise_hz, self.p.noise_v_rthz, low, high)
