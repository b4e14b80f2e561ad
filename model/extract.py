"""Model parameters from block simulations: ladder units, offset, drift, regulation and noise."""

import math

import numpy as np

from model import ladder, spice


class ExtractionError(ValueError):
    """Simulation output from which a parameter can't be taken."""


def finite(values, what, count=None, least=1):
    values = np.asarray(values, dtype=float)
    if values.size < least:
        raise ExtractionError(f"{what}: {values.size} values, at least {least} needed")
    if count is not None and values.shape[-1] != count:
        raise ExtractionError(f"{what}: {values.shape[-1]} values, {count} expected")
    if not np.all(np.isfinite(values)):
        raise ExtractionError(f"{what}: a value is not finite")
    return values


# ladder

def string_resistances(node_volts, current):
    """Unit resistances along the string and the foot switch's, from the node voltages (VOUT to foot) and the string's current."""
    volts = finite(node_volts, "ladder node voltages", ladder.UNITS + 1)
    current = float(finite([current], "ladder current")[0])
    if current <= 0:
        raise ExtractionError(f"ladder current is {current} A; it must flow from VOUT into the string")
    units = (volts[:-1] - volts[1:]) / current
    foot = volts[-1] / current
    if np.any(units <= 0) or foot <= 0:
        raise ExtractionError("a unit of the string or the foot switch has no positive resistance")
    return units, foot


def ladder_log(text, copies, points):
    """Unit and foot resistances of each string at each point of a ladder run: {point: [(units, foot)]}.

    Copy n prints its source current i(von), v(outn) and the inner nodes v(xn.NODE)."""
    names = []
    for n in range(1, copies + 1):
        names += [f"i(vo{n})", f"v(out{n})"] + [f"v(x{n}.{node})" for node in ladder.NODES[1:]]
    found = {}
    for point, numbers in spice.table(text, names, points).items():
        rows = np.reshape(numbers, (copies, ladder.UNITS + 2))
        # the source's current flows into its positive node, so the string's is its negative
        found[point] = [string_resistances(row[1:], -row[0]) for row in rows]
    return found


def unit_values(units):
    """The short and the long unit of one string, as medians, so that one odd unit moves neither."""
    units = finite(units, "ladder units", ladder.UNITS)
    return float(np.median(units[ladder.SHORT])), float(np.median(units[ladder.LONG]))


def unit_sigma(nominal, sampled):
    """Relative sigma of the short and the long unit from mismatch samples of whole strings.

    Each unit is compared with itself in the nominal string, so a unit drawn apart from
    the others does not count as mismatch. The mean shift of the kit's mismatch library
    is taken out."""
    nominal = finite(nominal, "nominal ladder units", ladder.UNITS)
    sampled = np.atleast_2d(finite(sampled, "sampled ladder units", ladder.UNITS))
    if sampled.shape[0] < 2:
        raise ExtractionError(f"{sampled.shape[0]} ladder sample; at least 2 are needed for a sigma")
    deviation = sampled / nominal - 1.0
    return float(np.std(deviation[:, ladder.SHORT], ddof=1)), float(np.std(deviation[:, ladder.LONG], ddof=1))


# error amplifier and composite stage, with ideal feedback

def input_offset(vout, beta, vref):
    """Input-referred offset of the loop from VOUT with feedback factor beta."""
    vout = finite(vout, "VOUT")
    if not 0 < beta < 1:
        raise ExtractionError(f"feedback factor {beta} is not between 0 and 1")
    return beta * vout - vref


def offset_sigma(offsets):
    """Sigma of the offset over mismatch samples."""
    offsets = finite(offsets, "offset samples", least=3)
    return float(np.std(offsets, ddof=1))


def drift_sigma(cold, hot, cold_temp, hot_temp):
    """Sigma over mismatch samples of each sample's offset drift from cold to hot, in V/K."""
    cold = finite(cold, "cold offsets", least=3)
    hot = finite(hot, "hot offsets", cold.size, least=3)
    if not hot_temp > cold_temp:
        raise ExtractionError(f"hot temperature {hot_temp} is not above cold {cold_temp}")
    return float(np.std((hot - cold) / (hot_temp - cold_temp), ddof=1))


def end_slope(x, y):
    """Slope between the lowest and the highest x."""
    x = finite(x, "abscissa", least=2)
    y = finite(y, "ordinate", x.size, least=2)
    low, high = np.argmin(x), np.argmax(x)
    if x[high] == x[low]:
        raise ExtractionError("all points share one abscissa")
    return float((y[high] - y[low]) / (x[high] - x[low]))


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = finite(values, "values")
    return float(values[np.argmax(np.abs(values))])


# output noise

def noise_table(frequency, density):
    """Frequencies and densities checked: positive, rising, of one length."""
    frequency = finite(frequency, "noise frequencies", least=2)
    density = finite(density, "noise density", frequency.size, least=2)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ExtractionError("noise frequencies are not positive and rising")
    if np.any(density <= 0):
        raise ExtractionError("noise density is not positive")
    return frequency, density


def noise_density(frequency, density, at):
    """Density in V/sqrt(Hz) at one frequency, between points on a power law."""
    frequency, density = noise_table(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise ExtractionError(f"{at} Hz lies outside the noise run, {frequency[0]} to {frequency[-1]} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def noise_rms(frequency, density, low, high):
    """RMS noise in V from low to high, each interval integrated as the power law through its ends."""
    frequency, density = noise_table(frequency, density)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ExtractionError(f"{low} to {high} Hz is not inside the noise run, {frequency[0]} to {frequency[-1]} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.array([noise_density(frequency, density, f) for f in grid]) ** 2
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


# model against transistors, and yield

def curve_error(model, transistors):
    """Largest difference between two VOUT-against-code curves, and the code where it lies."""
    model = finite(model, "model curve", ladder.TAPS)
    transistors = finite(transistors, "transistor curve", ladder.TAPS)
    difference = np.abs(model - transistors)
    code = int(np.argmax(difference))
    return float(difference[code]), code


def yield_pct(errors, limit, rejected=0):
    """Share in percent of parts whose worst error lies within the limit; rejected parts count as out."""
    errors = finite(errors, "part errors", least=0 if rejected else 1)
    return float(100.0 * np.sum(np.abs(errors) <= limit) / (errors.size + rejected))
